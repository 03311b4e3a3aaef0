"""Start values of the core's benches (douprim.corebench.start_values, string_starts, nodeset)."""
import re

import pytest

from douprim import cells, corebench


@pytest.fixture(scope="module")
def core():
    return cells.load()


def test_without_a_corner_the_fixed_values_stand():
    assert corebench.start_values() == corebench.NODESET


def test_at_a_corner_the_stack_sets_the_core_s_nets(core):
    from douprim.sizer.core import stack
    from douprim.sizer.core_search import build, read_choice
    from douprim.sizer.data import load
    data = load(kcal_csv=None)
    d = build(data, read_choice())
    st = stack(data, "ss_cold_rclow", d, 1.0, d.i0, tail=1.0)
    got = corebench.start_values("ss_cold_rclow")
    assert got["in"] == got["isnk1"] == pytest.approx(st["vs"])
    assert got["vc"] == pytest.approx(st["vc"]) and got["d8"] == pytest.approx(st["d8"])
    assert got["ta"] - got["tm"] == pytest.approx(corebench.STRING_SPREAD_V)
    assert got["tm"] - got["tb"] == pytest.approx(corebench.STRING_SPREAD_V)
    assert 0 < got["itail"] < data.corners["ss_cold_rclow"]["vdd"]


def test_the_string_nodes_and_unit_bodies_lie_evenly_between_the_ends(core):
    start = {"ta": 1.3, "tm": 1.2, "tb": 1.1}
    got = corebench.string_starts(core, start)
    res = [i for i in core.instances if i.names == ["R1a", "R1b"]][0]
    units = res.primitive.ratio[0] * res.primitive.multiplier
    assert got["R1a_x1"] == pytest.approx(1.3 - 0.1 / units)
    assert got["xr1a_0.x0.t1"] == got["xr1a_0.x0.t2"] == pytest.approx(1.3 - 0.1 * 0.5 / units)
    assert got[f"xr1b_{units - 1}.x0.t1"] == pytest.approx(1.1 + 0.1 * 0.5 / units)
    assert len(got) == 2 * ((units - 1) + 2 * units)
    # a string with an end that has no start value is left out
    assert corebench.string_starts(core, {"ta": 1.3}) == {}


def test_the_nodeset_names_ports_by_the_map_and_inner_nets_under_the_prefix(core):
    pm = {p: f"{p}_q" for p in core.ports}
    text = corebench.nodeset(core, None, prefix="xq.", portmap=pm)
    names = re.findall(r"v\(([^)]*)\)=", text)
    assert "in_q" in names and "xq.d8" in names and "xq.R1a_x1" in names and "xq.xr1a_0.x0.t1" in names
    assert not {"vdd_q", "vss_q", "in", "d8"} & set(names)
