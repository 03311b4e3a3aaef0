# ---------------------------------------------------------------------------
# test_netcap.py  tests of the wiring capacitance by net and by pair
# ---------------------------------------------------------------------------
"""douprim.measure.netcap: the wiring capacitance on one net of an extracted netlist."""
import pytest

from douprim.measure import netcap

NETLIST = """* cci_core, extracted by Magic
.subckt cci_core in vc vss
X0 vc__a1t1 in__l0 vss__l1 vss sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
R0 vc__a1t1 vc 12.5
Cw0 vc__a1t1 vss__l1 7.5e-14
Cw1 in__l0 vc 2f
Cw2 vc vc__a1t1 9e-15
Cw3 in__l0 vss__l1 5e-15
C4 vcx__q vss 1e-15
.ends
"""


def _write(tmp_path, text=NETLIST):
    p = tmp_path / "cci_core.spice"
    p.write_text(text)
    return p


def test_the_sum_takes_every_element_off_the_net_and_no_other(tmp_path):
    got = netcap.total(_write(tmp_path), "vc")
    # 75 fF to vss and 2 fF to in; the vc-to-vc element and the vcx net (a different name) are left out
    assert got["c_f"] == pytest.approx(77e-15) and got["elements"] == 2


def test_the_other_nets_are_summed_the_same_way(tmp_path):
    assert netcap.total(_write(tmp_path), "in")["c_f"] == pytest.approx(7e-15)
    assert netcap.total(_write(tmp_path), "vcx")["c_f"] == pytest.approx(1e-15)


def test_suffixes_scale_the_value():
    assert netcap.value("3p", "t") == pytest.approx(3e-12)
    assert netcap.value("1.5e-15", "t") == pytest.approx(1.5e-15)
    assert netcap.value("2fF", "t") == pytest.approx(2e-15)


@pytest.mark.parametrize("bad, why", [
    ("Cw9 vc vss abc\n", "not a capacitance"),
    ("Cw9 vc vss\n", "needs two nodes and a value"),
])
def test_a_garbled_element_fails(tmp_path, bad, why):
    with pytest.raises(netcap.NetCapError, match=why):
        netcap.total(_write(tmp_path, NETLIST.replace(".ends", bad + ".ends")), "vc")


def test_a_missing_or_empty_file_or_an_untouched_net_fails(tmp_path):
    with pytest.raises(netcap.NetCapError, match="no extracted netlist"):
        netcap.total(tmp_path / "none.spice", "vc")
    with pytest.raises(netcap.NetCapError, match="empty"):
        netcap.total(_write(tmp_path, "\n"), "vc")
    with pytest.raises(netcap.NetCapError, match="no C element touches net d8"):
        netcap.total(_write(tmp_path), "d8")


def test_pairs_sum_each_pair_of_nets_in_either_order_and_leave_one_net_out(tmp_path):
    got = netcap.pairs(_write(tmp_path, NETLIST.replace("Cw3 in__l0 vss__l1 5e-15", "Cw3 vss__l1 in__l0 5e-15\nCw5 in vss 1e-15")))
    assert set(got) == {("vc", "vss"), ("in", "vc"), ("in", "vss"), ("vcx", "vss")}
    assert got[("in", "vss")]["c_f"] == pytest.approx(6e-15) and got[("in", "vss")]["elements"] == 2
    assert got[("vc", "vss")]["c_f"] == pytest.approx(7.5e-14) and got[("in", "vc")]["c_f"] == pytest.approx(2e-15)


def test_pairs_fail_on_a_missing_or_garbled_netlist_or_one_with_no_pair(tmp_path):
    with pytest.raises(netcap.NetCapError, match="no extracted netlist"):
        netcap.pairs(tmp_path / "none.spice")
    with pytest.raises(netcap.NetCapError, match="two nodes and a value"):
        netcap.pairs(_write(tmp_path, NETLIST.replace("Cw1 in__l0 vc 2f", "Cw1 in__l0 2f")))
    with pytest.raises(netcap.NetCapError, match="not a capacitance"):
        netcap.pairs(_write(tmp_path, NETLIST.replace("Cw1 in__l0 vc 2f", "Cw1 in__l0 vc two")))
    with pytest.raises(netcap.NetCapError, match="no C element between two nets"):
        netcap.pairs(_write(tmp_path, ".subckt x a\nC0 a__1 a__2 1f\n.ends\n"))
