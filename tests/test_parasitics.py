# ---------------------------------------------------------------------------
# test_parasitics.py   the core's extracted wiring, pair by pair
# ---------------------------------------------------------------------------
import re

import pytest

from douprim import ROOT, cells
from douprim.measure import netcap
from douprim.sizer.data import SizerError, read_parasitics, read_wiring
from douprim.studies import core_ac, core_on_bias, core_study, parasitics

# -- small netlists ---------------------------------------------------------------------------------
RES = "sky130_fd_pr__res_xhigh_po_5p73 L=20.68 mult=1"
NFET = "sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1"


def _schematic(*lines):
    return "* t\n.subckt cci_core ta tm vss\n" + "\n".join(lines) + "\n.ends cci_core\n"


# ta -R- R1a_x1 -R- R1a_x2 -R- tm, and one nfet
SCHEMATIC = _schematic(f"XR1a_0 ta R1a_x1 vss {RES}", f"XR1a_1 R1a_x1 R1a_x2 vss {RES}",
                       f"XR1a_2 R1a_x2 tm vss {RES}", f"XM1_0 d1 ta tm vss {NFET}")


def _extracted(near_ta="net_n311_79", near_tm="net_n330_42_29_13", more=""):
    """Magic's form of SCHEMATIC: the string's inner nodes under Magic's own names, D1 in capitals."""
    res = "sky130_fd_pr__res_xhigh_po_5p73 l=20.68"
    return f"""* cci_core, extracted by Magic
.subckt cci_core ta tm vss
X0 ta__a_n1_2t0 {near_ta} vss__label9xt4 {res}
X1 {near_ta}__a_n5_5t0 {near_tm} vss__label9xt5 {res}
X2 {near_tm} tm__w_n44_16t0 vss__label9xt6 {res}
X3 D1 ta__a_n1_2t1 tm__w_n44_16t1 vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=8
Rw0 ta__a_n1_2t0 ta__a_n1_2t1 12.5
Rw1 {near_ta} {near_ta}__a_n5_5t0 3.1
Cw0 ta__a_n1_2t0 vss__label9xt4 1f
Cw1 ta__a_n1_2t1 vss 0.5f
Cw2 {near_ta} ta__a_n1_2t0 0.25f
Cw3 ta__a_n1_2t1 {near_ta}__a_n5_5t0 0.125f
Cw4 ta__a_n1_2t0 ta__a_n1_2t1 9f
Cw5 D1 TA__x_1 4f
Cw6 TA__x_1 ta__a_n1_2t0 7f
Cw7 {near_tm} tm__w_n44_16t0 2e-16
Cw8 D1 vss 3e-16
{more}.ends cci_core
"""


DESIGN = """[core]
ports = ["ta", "tm", "vss"]

[[core.device]]
primitive = "resistor"
params = {kind = "xhigh_po", w = 5.73, l = 20.68, multiplier = 1, ratio = [3]}
members = [["R1a", ["ta", "tm", "vss"]]]

[[core.device]]
primitive = "group"
params = {kind = "nfet", w = 0.5, l = 8.0, multiplier = 1, pattern = "parallel"}
members = [["M1", ["d1", "ta", "tm", "vss"]]]
"""

PAIRS = {("R1a_x1", "ta"): 1e-15, ("d1", "ta"): 2e-15, ("d1", "vss"): 3e-16, ("tm", "vss"): 4e-15,
         ("R1a_x2", "tm"): 5e-17}


@pytest.fixture
def cell(tmp_path):
    """SCHEMATIC as a Cell of the cells' own generator."""
    path = tmp_path / "design.toml"
    path.write_text(DESIGN)
    return cells.load(path)


def _wiring_lines(text):
    return [ln for ln in text.splitlines() if ln.startswith(parasitics.PREFIX)]


def _without(text, net):
    return "\n".join(ln for ln in text.splitlines()
                     if not (ln.startswith(parasitics.PREFIX) and net in ln.split()[1:3])) + "\n"


def _scaled(text, pair, factor):
    """text with the value of pair's wiring capacitor times factor."""
    out = []
    for ln in text.splitlines():
        w = ln.split()
        if ln.startswith(parasitics.PREFIX) and tuple(sorted(w[1:3])) == pair:
            ln = f"{w[0]} {w[1]} {w[2]} {float(w[3]) * factor:.15g}"
        out.append(ln)
    return "\n".join(out) + "\n"


def _listed(message):
    """The nets or pairs a check's message lists in its brackets."""
    return re.search(r"\[(.*)\]", message)[1]


# -- name_map ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("near_ta, near_tm", [("net_n311_79", "net_n330_42_29_13"),
                                              ("net_n330_42_29_13", "net_n311_79")])
def test_name_map_walks_the_string_s_inner_nodes_from_either_named_end(near_ta, near_tm):
    got = parasitics.name_map(_extracted(near_ta, near_tm), SCHEMATIC)
    assert got == {"ta": "ta", "TA": "ta", "tm": "tm", "vss": "vss", "D1": "d1",
                   near_ta: "R1a_x1", near_tm: "R1a_x2"}


def test_name_map_matches_a_named_net_case_insensitively():
    got = parasitics.name_map(_extracted(), SCHEMATIC)
    assert got["D1"] == "d1" and got["TA"] == "ta"


def test_name_map_fails_on_an_extracted_net_that_matches_no_schematic_net():
    with pytest.raises(parasitics.ParasiticsError, match=r"extracted nets \['net_n9_9'\] match no net"):
        parasitics.name_map(_extracted(more="Cw9 net_n9_9 vss 1f\n"), SCHEMATIC)


def test_name_map_fails_on_a_string_longer_than_the_schematic_s():
    # two units drawn where the schematic has one inner node: the node next to tm finds no partner
    short = _schematic(f"XR1a_0 ta R1a_x1 vss {RES}", f"XR1a_1 R1a_x1 tm vss {RES}", f"XM1_0 d1 ta tm vss {NFET}")
    with pytest.raises(parasitics.ParasiticsError, match="match no net"):
        parasitics.name_map(_extracted(), short)


def test_name_map_fails_when_two_schematic_nets_fit_alike():
    sch = _schematic(f"XRA_0 ta A_x1 vss {RES}", f"XRA_1 A_x1 tm vss {RES}",
                     f"XRB_0 ta B_x1 vss {RES}", f"XRB_1 B_x1 tm vss {RES}")
    res = "sky130_fd_pr__res_xhigh_po_5p73 l=20.68"
    ext = (f"X0 ta__a_1t0 net_n1_1 vss {res}\nX1 net_n1_1 tm__a_2t0 vss {res}\n"
           f"X2 ta__a_1t1 net_n2_2 vss {res}\nX3 net_n2_2 tm__a_2t1 vss {res}\n")
    with pytest.raises(parasitics.ParasiticsError, match=r"matches the schematic's \['A_x1', 'B_x1'\] alike"):
        parasitics.name_map(ext, sch)


def test_name_map_fails_on_a_schematic_with_two_nets_that_differ_only_in_case():
    sch = SCHEMATIC.replace(f"XM1_0 d1 ta tm vss {NFET}", f"XM1_0 d1 ta tm vss {NFET}\nXM2_0 D1 ta tm vss {NFET}")
    with pytest.raises(parasitics.ParasiticsError, match=r"differ only in case: \['d1'\]"):
        parasitics.name_map(_extracted(), sch)


def test_an_x_line_without_a_kit_device_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no kit device"):
        parasitics.name_map(_extracted(more="X9 a b myres l=1\n"), SCHEMATIC)


# -- mapped, rejoin ---------------------------------------------------------------------------------
def test_mapped_sums_each_pair_under_the_schematic_s_names(tmp_path, cell):
    path = tmp_path / "cci_core.spice"
    path.write_text(_extracted())
    got = parasitics.mapped(path, cell)
    # the pieces of ta and vss merge; the ta-to-ta element and the TA-to-ta one (one net) are left out
    assert set(got) == {("ta", "vss"), ("R1a_x1", "ta"), ("d1", "ta"), ("R1a_x2", "tm"), ("d1", "vss")}
    assert got[("ta", "vss")]["c_f"] == pytest.approx(1.5e-15) and got[("ta", "vss")]["elements"] == 2
    assert got[("R1a_x1", "ta")]["c_f"] == pytest.approx(0.375e-15) and got[("R1a_x1", "ta")]["elements"] == 2
    assert got[("d1", "ta")]["c_f"] == pytest.approx(4e-15) and got[("d1", "ta")]["elements"] == 1
    assert got[("R1a_x2", "tm")]["c_f"] == pytest.approx(2e-16)
    assert got[("d1", "vss")]["c_f"] == pytest.approx(3e-16)


def test_mapped_fails_on_a_missing_or_garbled_extraction(tmp_path, cell):
    with pytest.raises(parasitics.ParasiticsError, match="no extracted netlist"):
        parasitics.mapped(tmp_path / "none.spice", cell)
    path = tmp_path / "cci_core.spice"
    path.write_text(_extracted(more="Cw9 D1 vss abc\n"))
    with pytest.raises(parasitics.ParasiticsError, match="not a capacitance"):
        parasitics.mapped(path, cell)


def test_rejoin_takes_a_net_onto_another_sums_and_drops_a_pair_on_one_net():
    pairs = {("a", "b"): 1e-15, ("a", "c"): 2e-15, ("b", "c"): 4e-15, ("c", "d"): 8e-15}
    got = parasitics.rejoin(pairs, {"c": "b"})
    assert got == pytest.approx({("a", "b"): 3e-15, ("b", "d"): 8e-15})
    # the joined pair keeps its nets in sorted order
    assert parasitics.rejoin({("a", "b"): 1e-15}, {"a": "z"}) == {("b", "z"): 1e-15}


# -- bench copies: wired, check -----------------------------------------------------------------------
def test_a_wired_copy_of_a_small_cell_holds_one_capacitor_a_pair_inside_its_subcircuit(cell):
    text = parasitics.wired(cell, "t", PAIRS)
    parasitics.check(text, PAIRS)
    assert parasitics.bench_wiring(text) == pytest.approx(PAIRS, rel=1e-9)
    assert len(_wiring_lines(text)) == len(PAIRS)
    body = text.split(".subckt", 1)[1].split(".ends", 1)[0]
    assert len(_wiring_lines(body)) == len(PAIRS)


def test_wiring_lines_name_a_before_b():
    lines = _wiring_lines(parasitics.wiring_lines({("a", "b"): 1e-15, ("c", "d"): 2.5e-16}))
    assert lines == ["Cw0 a b 1e-15", "Cw1 c d 2.5e-16"]


def test_a_net_of_the_extraction_missing_from_the_benches_fails(cell):
    text = _without(parasitics.wired(cell, "t", PAIRS), "d1")
    with pytest.raises(parasitics.ParasiticsError, match="misses the extracted wiring of nets") as err:
        parasitics.check(text, PAIRS)
    assert "'d1'" in _listed(str(err.value))


@pytest.mark.parametrize("factor, ok", [(1 + 2 * parasitics.MATCH_REL, False), (1 + 0.5 * parasitics.MATCH_REL, True),
                                        (1 - 2 * parasitics.MATCH_REL, False), (1 - 0.5 * parasitics.MATCH_REL, True)])
def test_a_value_changed_past_match_rel_fails_and_within_it_passes(cell, factor, ok):
    text = _scaled(parasitics.wired(cell, "t", PAIRS), ("d1", "vss"), factor)
    if ok:
        parasitics.check(text, PAIRS)
    else:
        with pytest.raises(parasitics.ParasiticsError, match=r"nets \['d1', 'vss'\]"):
            parasitics.check(text, PAIRS)


def test_a_pair_written_with_its_nets_the_other_way_round_passes(cell):
    text = parasitics.wired(cell, "t", PAIRS).replace(" d1 vss ", " vss d1 ")
    assert " vss d1 " in text
    parasitics.check(text, PAIRS)


def test_an_extra_capacitor_the_table_lacks_fails(cell):
    text = parasitics.wired(cell, "t", PAIRS).replace(".ends", "Cw99 d1 tm 1e-16\n.ends")
    with pytest.raises(parasitics.ParasiticsError, match=r"wiring the extraction does not: \[\('d1', 'tm'\)\]"):
        parasitics.check(text, PAIRS)
    # a second capacitor on a pair of the table adds to its value
    text = parasitics.wired(cell, "t", PAIRS).replace(".ends", "Cw99 ta d1 1e-18\n.ends")
    with pytest.raises(parasitics.ParasiticsError, match=r"nets \['d1', 'ta'\]"):
        parasitics.check(text, PAIRS)


@pytest.mark.parametrize("line, why", [("Cw99 d1 ta abc", "is not a capacitance"),
                                       ("Cw99 d1 ta", "needs two nets and a value"),
                                       ("Cw99 d1 ta 1e-15 1e-15", "needs two nets and a value")])
def test_a_garbled_wiring_line_fails(cell, line, why):
    text = parasitics.wired(cell, "t", PAIRS).replace(".ends", line + "\n.ends")
    with pytest.raises(parasitics.ParasiticsError, match=why):
        parasitics.check(text, PAIRS)


def test_wiring_outside_the_core_s_subcircuit_fails(cell):
    text = cell.netlist(source="t") + parasitics.wiring_lines(PAIRS)
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.check(text, PAIRS)


def test_wired_fails_on_a_cell_that_lacks_a_net_of_the_table(cell):
    with pytest.raises(parasitics.ParasiticsError, match=r"nets \['nonet'\] are no nets of cci_core"):
        parasitics.wired(cell, "t", {**PAIRS, ("nonet", "ta"): 1e-15})


# -- the table's reader -------------------------------------------------------------------------------
TABLE = ("# t\nnet,other,c_f,elements,mim_area_um2\n"
         "d8,vc,1e-15,4,1000\nvc,vss,2e-15,4,1000\nd8,vss,4e-15,1,1000\n")


def _table(tmp_path, text=TABLE):
    path = tmp_path / "p.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace("vc,vss,2e-15", "vc,vss,abc"), "not a number"),
    (lambda t: t.replace("vc,vss,2e-15,4", "vc,vss,2e-15,4.5"), "not a number"),
    (lambda t: t.replace("vc,vss,2e-15", "vc,vss,-2e-15"), "not positive"),
    (lambda t: t.replace("vc,vss,2e-15", "vc,vss,0"), "not positive"),
    (lambda t: t.replace("vc,vss,2e-15", "vc,vss,nan"), "not positive"),
    (lambda t: t.replace("vc,vss,2e-15,4", "vc,vss,2e-15,0"), "not positive"),
    (lambda t: t.replace("vc,vss,2e-15,4,1000", "vc,vss,2e-15,4,-1"), "not positive"),
    (lambda t: t + "vc,vss,1e-15,1,1000\n", "twice"),
    (lambda t: t + "vss,vc,1e-15,1,1000\n", "twice"),
    (lambda t: t + "vc,vc,1e-15,1,1000\n", "needs two nets"),
    (lambda t: t + "vc,,1e-15,1,1000\n", "needs two nets"),
    (lambda t: "\n".join(x for x in t.splitlines() if "vc" not in x.split(",")[:2]) + "\n", "no row for vc"),
    (lambda t: "# t\nnet,c_f,elements,mim_area_um2\nvc,1e-13,4,1000\n", "columns differ"),
    (lambda t: "# t\nnet,other,c_f,elements,mim_area_um2\n", "no data rows"),
    (lambda t: t + "d8,vdd,1e-15,1\n", "has 4 values"),
])
def test_a_garbled_wiring_table_fails(tmp_path, edit, why):
    with pytest.raises(SizerError, match=why):
        read_wiring(_table(tmp_path, edit(TABLE)))


def test_a_tiny_positive_value_passes(tmp_path):
    got = read_wiring(_table(tmp_path, TABLE.replace("vc,vss,2e-15", "vc,vss,1e-30")))
    assert got[("vc", "vss")]["c_f"] == 1e-30


def test_a_missing_table_fails():
    with pytest.raises(SizerError, match="no parasitics table"):
        read_wiring(ROOT / "data" / "none.csv")
    with pytest.raises(parasitics.ParasiticsError, match="no parasitics table"):
        parasitics.read(ROOT / "data" / "none.csv")


def test_read_parasitics_sums_each_net_s_pairs(tmp_path):
    got = read_parasitics(_table(tmp_path))
    # d8: 1 fF to vc + 4 fF to vss; vc: 1 + 2 fF; vss: 2 + 4 fF
    assert got["d8"]["c_f"] == pytest.approx(5e-15) and got["d8"]["elements"] == 5
    assert got["vc"]["c_f"] == pytest.approx(3e-15) and got["vc"]["elements"] == 8
    assert got["vss"]["c_f"] == pytest.approx(6e-15) and got["vss"]["elements"] == 5
    assert got["vc"]["mim_area_um2"] == 1000
    assert parasitics.vc_wiring(_table(tmp_path)) == pytest.approx(3e-15)


# -- the committed table against a fresh extraction ------------------------------------------------
@pytest.fixture(scope="module")
def fresh():
    """signoff extract of build/gds/cci_core.gds (make layout): the pairs, and the extracted netlist."""
    pairs = parasitics.extract()
    return pairs, parasitics.EXTRACTED.read_text()


def test_the_committed_wiring_is_the_drawn_core_s_own_extraction(fresh):
    pairs, _text = fresh
    committed = read_wiring()
    assert set(pairs) == set(committed)
    for key, x in committed.items():
        # the table keeps six digits
        assert pairs[key]["c_f"] == pytest.approx(x["c_f"], rel=1e-5), key
        assert pairs[key]["elements"] == x["elements"], key
    assert all(x["mim_area_um2"] == pytest.approx(parasitics.mim_area(), rel=1e-5) for x in committed.values())


def test_every_net_of_the_extraction_is_a_net_of_the_schematic(fresh):
    _pairs, text = fresh
    schematic = cells.load().netlist(source="the design file")
    names = parasitics.name_map(text, schematic)
    nets = {netcap.net_of(t) for _n, terms, _m in parasitics.devices(text) for t in terms}
    nets |= {netcap.net_of(w) for ln in text.splitlines() if ln[:1].upper() == "C" for w in ln.split()[1:3]}
    assert nets == set(names)
    assert set(names.values()) <= parasitics.netlist_nets(schematic)
    # two extracted nets share a schematic net only as two spellings of one name
    for e, s in names.items():
        assert all(e.lower() == e2.lower() for e2, s2 in names.items() if s2 == s), (e, s)


# -- the core benches carry all of it ------------------------------------------------------------------
def test_the_core_ac_bench_copies_hold_every_pair_of_the_table(tmp_path):
    pairs = parasitics.read()
    core_path, lb_path = core_ac.bench_cores(cells.load(), tmp_path / "core_ac")
    for path in (core_path, lb_path):
        text = path.read_text()
        parasitics.check(text, pairs)
        assert len(_wiring_lines(text)) == len(pairs), path


def test_the_core_on_bias_copy_holds_every_pair_of_the_table(tmp_path):
    pairs = parasitics.read()
    text = core_on_bias.core_copy(cells.load(), tmp_path / "core_on_bias").read_text()
    parasitics.check(text, pairs)
    assert len(_wiring_lines(text)) == len(pairs)


def test_the_core_study_s_netlist_holds_every_pair_of_the_table():
    pairs = parasitics.read()
    text = parasitics.wired(cells.load(), core_study.WIRED_SOURCE)
    parasitics.check(text, pairs)
    assert len(_wiring_lines(text)) == len(pairs)
