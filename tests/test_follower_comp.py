# ---------------------------------------------------------------------------
# test_follower_comp.py   the follower loops' compensation study
# ---------------------------------------------------------------------------
import math
import re
from dataclasses import replace

import pytest

from douprim import cells
from douprim.sizer import data as sz_data
from douprim.studies import follower_comp as fc
from douprim.studies import parasitics

FORM = {f.name: f for f in fc.FORMS}


@pytest.fixture(scope="module")
def core():
    return cells.load()


@pytest.fixture(scope="module")
def bias():
    return cells.load(cells.DESIGN, "bias")


@pytest.fixture(scope="module")
def data():
    return sz_data.load(kcal_csv=None)


@pytest.fixture(scope="module")
def window(data):
    return sz_data.window(data.spec)


def _members(cell) -> dict:
    """instance name -> (its nets, its primitive)"""
    return {name: (nets, i.primitive) for i in cell.instances for name, nets in i.members}


def _comp_devices(text: str) -> dict:
    """compensation part -> its nets and unit count in a netlist"""
    out = {}
    for name, terms, _model in parasitics.devices(text):
        part = re.sub(r"^X(.*)_\d+$", r"\1", name)
        if part in fc.COMP_NAMES:
            nets, n = out.get(part, (tuple(terms), 0))
            assert nets == tuple(terms)
            out[part] = (nets, n + 1)
    return out


# -- the forms' cells --------------------------------------------------------------------------------
def test_the_committed_design_carries_compensation_parts_for_core_form_to_strip(core):
    assert {"CC1", "CC2", "RZ1", "RZ2", "CB1"} <= set(_members(core))


def test_a_nulled_miller_form_puts_rz_from_the_gate_node_to_z_and_cc_from_z_to_the_sink(core):
    cell = fc.core_form(core, FORM["nulled_0p5"])
    m = _members(cell)
    assert m["RZ1"][0] == ("ib1b", "z1", "vss") and m["RZ2"][0] == ("ib1a", "z2", "vss")
    assert m["CC1"][0] == ("z1", "isnk1") and m["CC2"][0] == ("z2", "isnk2")
    rz, cc = m["RZ1"][1], m["CC1"][1]
    assert (rz.kind, rz.w, rz.l, rz.ratio) == ("xhigh_po", fc.RZ_W, 5.0, (1,))
    assert (cc.w, cc.l, cc.multiplier) == (15.8, 15.8, 1)
    assert not {"CS1", "CS2", "CB1"} & set(m)


def test_a_miller_form_without_a_resistor_puts_cc_from_the_gate_node_to_the_sink(core):
    m = _members(fc.core_form(core, FORM["miller_0p5"]))
    assert m["CC1"][0] == ("ib1b", "isnk1") and m["CC2"][0] == ("ib1a", "isnk2")
    assert not {"RZ1", "RZ2", "CB1", "CS1", "CS2"} & set(m)
    assert "z1" not in fc.core_form(core, FORM["miller_0p5"]).nets()


@pytest.mark.parametrize("name, units", [("shunt_1p0", 1), ("shunt_2p0", 2)])
def test_a_shunt_form_puts_cs_from_each_gate_node_to_vdd_with_its_units(core, name, units):
    m = _members(fc.core_form(core, FORM[name]))
    assert m["CS1"][0] == ("ib1b", "vdd") and m["CS2"][0] == ("ib1a", "vdd")
    assert (m["CS1"][1].w, m["CS1"][1].l, m["CS1"][1].multiplier) == (22.4, 22.4, units)
    assert not {"CC1", "CC2", "RZ1", "RZ2", "CB1"} & set(m)


def test_a_bypass_form_puts_cb_across_the_degeneration(core):
    m = _members(fc.core_form(core, FORM["currents_nulled_0p5_bypass_0p4"]))
    assert m["CB1"][0] == ("ta", "tb")
    assert (m["CB1"][1].w, m["CB1"][1].l) == (14.1, 14.1)


def test_the_form_none_strips_every_compensation_part_and_keeps_the_rest(core):
    cell = fc.core_form(core, FORM["none"])
    before, after = _members(core), _members(cell)
    assert set(after) == set(before) - set(fc.COMP_NAMES)
    assert all(after[n] == before[n] for n in after)


def test_shunt_units_change_only_m5_and_m6_multiplier(core):
    before, after = _members(core), _members(fc.core_form(core, FORM["shunts_half"]))
    for name in ("M5", "M6"):
        assert after[name][1].multiplier == 2
        assert replace(after[name][1], multiplier=before[name][1].multiplier) == before[name][1]
    assert all(after[n] == before[n] for n in after if n not in ("M5", "M6"))


def test_the_form_s_core_sizes_carry_the_form_s_currents(core):
    sizes = fc.core_form(core, FORM["currents"]).sizes
    assert (sizes["ib1_ua"], sizes["isnk_ua"]) == (1.5, 5.25)
    assert sizes["m_sub"] == core.sizes["m_sub"]


@pytest.mark.parametrize("form", fc.FORMS, ids=[f.name for f in fc.FORMS])
def test_every_form_s_netlist_builds_with_the_form_s_parts(core, form):
    text = fc.core_form(core, form).netlist(source=fc.SOURCE)
    assert ".subckt cci_core" in text
    want = {}
    for k, gate, sink in (("1", "ib1b", "isnk1"), ("2", "ib1a", "isnk2")):
        if form.rz:
            want[f"RZ{k}"] = ((gate, f"z{k}", "vss"), form.rz[0])
        if form.cc:
            want[f"CC{k}"] = ((f"z{k}" if form.rz else gate, sink), 1)
        if form.cs:
            want[f"CS{k}"] = ((gate, "vdd"), form.cs[2] if len(form.cs) > 2 else 1)
    if form.cb:
        want["CB1"] = (("ta", "tb"), 1)
    assert _comp_devices(text) == want


# -- the bias cell at the form's currents ------------------------------------------------------------------
def test_bias_form_sets_the_ib1_sources_and_sinks_to_the_form_s_units(bias):
    cell = fc.bias_form(bias, FORM["none"])           # ib1 0.5 uA, sinks 3.25 uA
    units = {n: i.primitive.ratio[k] for i in cell.instances for k, n in enumerate(i.names)
             if hasattr(i.primitive, "ratio") and len(i.primitive.ratio) == len(i.names)}
    assert [units[n] for n in ("PIB1AA", "PIB1BA", "PIB1AB", "PIB1BB")] == [2] * 4
    assert [units[n] for n in ("NISNK1A", "NISNK2A", "NISNK1B", "NISNK2B")] == [13] * 4
    old = {n: i.primitive.ratio[k] for i in bias.instances for k, n in enumerate(i.names)
           if hasattr(i.primitive, "ratio") and len(i.primitive.ratio) == len(i.names)}
    assert {n: u for n, u in units.items() if not n.startswith(("PIB1", "NISNK"))} == \
           {n: u for n, u in old.items() if not n.startswith(("PIB1", "NISNK"))}


def test_bias_form_changes_only_the_ib1_sources_and_sinks_devices(bias):
    cell = fc.bias_form(bias, FORM["none"])
    assert cell.ports == bias.ports and cell.sizes == bias.sizes
    for a, b in zip(bias.instances, cell.instances, strict=True):
        touched = any(n.startswith(("PIB1", "NISNK")) for n in a.names)
        assert a.members == b.members
        assert (a.primitive != b.primitive) is touched
        assert replace(b.primitive, ratio=a.primitive.ratio) == a.primitive


@pytest.mark.parametrize("prefix, missing", [("PIB1", "PIB1"), ("NISNK", "NISNK")])
def test_a_bias_cell_without_the_form_s_outputs_fails(bias, prefix, missing):
    kept = [i for i in bias.instances if not any(n.startswith(prefix) for n in i.names)]
    with pytest.raises(fc.StudyError, match=f"no outputs .*{missing}"):
        fc.bias_form(cells.Cell(bias.name, bias.ports, kept, bias.sizes), FORM["none"])


def test_units_of_whole_quarter_microamps_pass():
    assert (fc.units(0.25, "x"), fc.units(0.5, "x"), fc.units(5.25, "x")) == (1, 2, 21)


@pytest.mark.parametrize("current_ua", [0.5 + 0.25 * 1e-5, 0.5 - 0.25 * 1e-5, 0.3, 0.0, -0.25])
def test_units_just_off_a_whole_number_or_under_one_fail(current_ua):
    with pytest.raises(fc.StudyError, match="not a whole number"):
        fc.units(current_ua, "a sink")


# -- the drawn core's wiring for a form -------------------------------------------------------------------
@pytest.mark.parametrize("name", ["none", "miller_0p5"])
def test_a_form_without_the_nulling_resistors_takes_z1_and_z2_onto_the_gate_nodes(core, name):
    table = parasitics.read()
    pairs = fc.wiring(fc.core_form(core, FORM[name]))
    assert not {"z1", "z2"} & {n for ab in pairs for n in ab}
    old, new = parasitics.totals(table), parasitics.totals(pairs)
    for gate, z in (("ib1b", "z1"), ("ib1a", "z2")):
        assert new[gate] == pytest.approx(old[gate] + old[z] - 2 * table[tuple(sorted((gate, z)))], rel=1e-12)
    assert all(new[n] == pytest.approx(old[n], rel=1e-12) for n in old if n not in ("ib1a", "ib1b", "z1", "z2"))
    assert sum(pairs.values()) == pytest.approx(sum(table.values()) - table[("ib1b", "z1")] - table[("ib1a", "z2")],
                                                rel=1e-12)


def test_a_form_with_the_nulling_resistors_keeps_the_table_as_it_is(core):
    assert fc.wiring(fc.core_form(core, FORM["nulled_0p5"])) == parasitics.read()


def test_a_form_lacking_another_net_of_the_table_fails(core, monkeypatch):
    table = dict(parasitics.read())
    table[("nonet", "vss")] = 1e-15
    monkeypatch.setattr(parasitics, "read", lambda *a, **k: table)
    with pytest.raises(fc.StudyError, match=r"lacks the drawn core's nets: .*\['nonet'\]"):
        fc.wiring(fc.core_form(core, FORM["nulled_0p5"]))


def test_a_form_lacking_ta_fails_on_the_drawn_core_s_wiring(core):
    """A core without the split tail's ta (its devices on ta taken out) is no copy of the drawn core."""
    cell = fc.core_form(core, FORM["none"])
    kept = [i for i in cell.instances if not any("ta" in nets for _, nets in i.members)]
    with pytest.raises(fc.StudyError, match="lacks the drawn core's nets: .*'ta'"):
        fc.wiring(cells.Cell(cell.name, cell.ports, kept, cell.sizes))


# -- costs -----------------------------------------------------------------------------------------------
@pytest.mark.parametrize("name, um2", [
    ("none", 0.0),
    ("shunts_half", 0.0),
    ("miller_0p2", 2 * 10.0 * 10.0),
    ("nulled_0p5", 2 * 15.8 * 15.8 + 2 * 1 * 5.0 * 0.69),
    ("shunt_2p0", 2 * 22.4 * 22.4 * 2),
    ("currents_nulled_0p5_bypass_0p4", 2 * 15.8 * 15.8 + 2 * 5.0 * 0.69 + 14.1 * 14.1),
])
def test_area_by_hand(name, um2):
    assert fc.area_um2(FORM[name]) == pytest.approx(um2, rel=1e-12)


def test_mim_pf_by_hand_from_the_kit_run_s_tt_coefficients(data):
    k = data.kit["tt"]
    one = (k.c_mim_area_f_per_um2 * 15.8 * 15.8 + k.c_mim_perim_f_per_um * 2 * (15.8 + 15.8)) * 1e12
    assert fc.mim_pf(data, (15.8, 15.8)) == pytest.approx(one, rel=1e-12)
    assert fc.mim_pf(data, (15.8, 15.8, 3)) == pytest.approx(3 * one, rel=1e-12)
    assert fc.mim_pf(data, (10.0, 20.0)) == pytest.approx(
        (k.c_mim_area_f_per_um2 * 200 + k.c_mim_perim_f_per_um * 60) * 1e12, rel=1e-12)
    assert 0.45 < one < 0.55                          # the forms name it 0.5 pF


# -- judging ---------------------------------------------------------------------------------------------
def _margins(pm=60.0, gm=20.0):
    return {"pm_deg": pm, "gm_db": gm, "gm_floor_db": 60.0 if math.isinf(gm) else None, "fc_hz": 5e6}


def _row(corner="tt", fu=40e3, dev=0.2, dev_route=-0.2, peak=0.3, peak_route=0.4, loops=None, loops_route=None):
    return {"form": "f", "corner": corner, "fu_hz": fu, "dev": dev, "dev_route": dev_route, "peak": peak,
            "peak_route": peak_route, "loops": loops or {"m1side": _margins(), "m2side": _margins()},
            "loops_route": loops_route or {"m1side": _margins(), "m2side": _margins()}, "idd": 20e-6}


def _loops(side, **kw):
    out = {"m1side": _margins(), "m2side": _margins()}
    out[side] = _margins(**kw)
    return out


def test_a_row_inside_every_target_meets_them(window):
    s = fc.summary([_row()], window)
    assert s["met"] and all(s["ok"].values())


def _limit_cases():
    out = []
    for inside, pm, gm, dev, peak in ((True, 45.01, 10.01, 0.69, 0.99), (False, 44.99, 9.99, 0.71, 1.01)):
        out += [("pm", inside, dict(loops=_loops("m1side", pm=pm))),
                ("pm", inside, dict(loops_route=_loops("m2side", pm=pm))),
                ("gm", inside, dict(loops=_loops("m2side", gm=gm))),
                ("gm", inside, dict(loops_route=_loops("m1side", gm=gm))),
                ("dev", inside, dict(dev=dev)),
                ("dev", inside, dict(dev=-dev)),
                ("dev", inside, dict(dev_route=dev)),
                ("dev", inside, dict(dev_route=-dev)),
                ("peak", inside, dict(peak=peak)),
                ("peak", inside, dict(peak_route=peak))]
    return out


@pytest.mark.parametrize("key, inside, edit", _limit_cases())
def test_each_target_just_inside_and_just_past_its_limit(window, key, inside, edit):
    s = fc.summary([_row(), _row(corner="ss", **edit)], window)
    assert s["ok"][key] is inside and s["met"] is inside
    assert all(ok for k, ok in s["ok"].items() if k != key)


@pytest.mark.parametrize("end, ratio, inside", [
    ("lo", 1.0301, True), ("lo", 1.0299, False), ("hi", 0.9699, True), ("hi", 0.9701, False)])
def test_fu_room_just_inside_and_just_past_three_percent_at_either_end(window, end, ratio, inside):
    lo, hi = window
    fu = lo * ratio if end == "lo" else hi * ratio
    s = fc.summary([_row(), _row(corner="ss", fu=fu)], window)
    assert s["ok"]["room"] is inside and s["met"] is inside
    assert s["room"] == pytest.approx(ratio - 1 if end == "lo" else 1 - ratio, rel=1e-9)


@pytest.mark.parametrize("flip", [False, True])
def test_the_least_pm_and_gm_are_picked_in_either_order(window, flip):
    rows = [_row("ss", loops=_loops("m1side", pm=50.0, gm=15.0)),
            _row("ff", loops_route=_loops("m2side", pm=48.0, gm=16.0))]
    s = fc.summary(rows[::-1] if flip else rows, window)
    assert s["pm"][:3] == ("ff", "m2side", "+200 fF") and s["pm"][3]["pm_deg"] == 48.0
    assert s["gm"][:3] == ("ss", "m1side", "bare") and s["gm"][3]["gm_db"] == 15.0


@pytest.mark.parametrize("flip", [False, True])
def test_a_finite_gm_is_less_than_an_unbounded_one_in_either_order(window, flip):
    unbounded = {"m1side": _margins(gm=math.inf), "m2side": _margins(gm=math.inf)}
    rows = [_row("ss", loops=unbounded, loops_route=unbounded),
            _row("ff", loops=dict(unbounded, m2side=_margins(gm=30.0)), loops_route=unbounded)]
    s = fc.summary(rows[::-1] if flip else rows, window)
    assert s["gm"][:3] == ("ff", "m2side", "bare") and s["gm"][3]["gm_db"] == 30.0
    assert s["ok"]["gm"]


@pytest.mark.parametrize("flip", [False, True])
def test_the_largest_deviation_of_either_sign_is_picked_in_either_order(window, flip):
    rows = [_row("ss", dev=-0.6, dev_route=0.1), _row("ff", dev=0.1, dev_route=0.5)]
    s = fc.summary(rows[::-1] if flip else rows, window)
    assert s["dev"] == ("ss", 0.6)


@pytest.mark.parametrize("flip", [False, True])
def test_the_largest_peak_is_picked_in_either_order(window, flip):
    rows = [_row("ss", peak=0.5, peak_route=0.1), _row("ff", peak=-0.2, peak_route=0.8)]
    s = fc.summary(rows[::-1] if flip else rows, window)
    assert s["peak"] == ("ff", 0.8)


@pytest.mark.parametrize("flip", [False, True])
def test_the_least_room_is_taken_in_either_order(window, flip):
    lo, hi = window
    rows = [_row("ss", fu=lo * 1.10), _row("ff", fu=hi * 0.95)]
    s = fc.summary(rows[::-1] if flip else rows, window)
    assert s["room"] == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("edit", [dict(loops=_loops("m1side", pm=math.nan)), dict(dev=math.nan),
                                  dict(peak_route=math.nan)], ids=["pm", "dev", "peak"])
def test_a_figure_that_is_not_a_number_fails_in_either_order(window, edit):
    for rows in ([_row("tt"), _row("ss", **edit)], [_row("ss", **edit), _row("tt")]):
        try:
            met = fc.summary(rows, window)["met"]
        except fc.StudyError:
            continue
        assert not met


def test_a_form_with_no_rows_fails(window):
    with pytest.raises(fc.StudyError, match="no corner run"):
        fc.summary([], window)


# -- the choice ------------------------------------------------------------------------------------------
def _forms(*names):
    return [fc.Form(n, n) for n in names]


@pytest.mark.parametrize("flip", [False, True])
def test_the_least_added_supply_wins_over_a_smaller_area_in_either_order(flip):
    forms = _forms("a", "b")
    summaries = {"a": {"met": True}, "b": {"met": True}}
    pick = fc.choose(forms[::-1] if flip else forms, summaries, {"a": 2e-6, "b": 1e-6}, {"a": 0.0, "b": 900.0})
    assert pick == "b"


@pytest.mark.parametrize("flip", [False, True])
def test_on_equal_supply_the_least_area_wins_in_either_order(flip):
    forms = _forms("a", "b")
    summaries = {"a": {"met": True}, "b": {"met": True}}
    pick = fc.choose(forms[::-1] if flip else forms, summaries, {"a": 1e-6, "b": 1e-6}, {"a": 300.0, "b": 200.0})
    assert pick == "b"


@pytest.mark.parametrize("flip", [False, True])
def test_a_form_that_misses_a_target_is_not_chosen_in_either_order(flip):
    forms = _forms("a", "b")
    summaries = {"a": {"met": False}, "b": {"met": True}}
    pick = fc.choose(forms[::-1] if flip else forms, summaries, {"a": 0.0, "b": 3e-6}, {"a": 0.0, "b": 700.0})
    assert pick == "b"


def test_no_form_meeting_every_target_chooses_none():
    forms = _forms("a", "b")
    assert fc.choose(forms, {"a": {"met": False}, "b": {"met": False}}, {"a": 0.0, "b": 0.0},
                     {"a": 0.0, "b": 0.0}) is None


# -- the data file ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("form", fc.FORMS, ids=[f.name for f in fc.FORMS])
def test_data_text_reads_back_with_the_form_s_values(tmp_path, data, form):
    p = tmp_path / "follower_comp.toml"
    p.write_text(fc.data_text(form, data))
    c = sz_data.read_compensation(p)
    assert c["name"] == form.name
    assert c["ib1"] == pytest.approx(form.ib1_ua * 1e-6, rel=1e-12)
    assert c["isnk"] == pytest.approx(form.isnk_ua * 1e-6, rel=1e-12)
    assert (c["cc"], c["rz"], c["cs"], c["cb"], c["shunt_units"]) == (form.cc, form.rz, form.cs, form.cb,
                                                                      form.shunt_units)


def test_the_committed_data_file_is_the_study_s_text_of_a_form_it_tried(data):
    name = sz_data.read_compensation(fc.DATA)["name"]
    assert name in FORM
    assert fc.DATA.read_text() == fc.data_text(FORM[name], data)


# -- the document ----------------------------------------------------------------------------------------
def _doc(data, window, chosen, met):
    forms = (FORM["none"], FORM["nulled_0p5"])
    bad = _row("tt", loops=_loops("m1side", pm=20.0))
    good = [_row("tt", loops=_loops("m1side", gm=math.inf)), _row("ss", dev=-0.3)]
    results = {"none": [bad], "nulled_0p5": good if met else [bad]}
    summaries = {n: fc.summary(rows, window) for n, rows in results.items()}
    supply = {"none": 0.0, "nulled_0p5": 0.4e-6}
    areas = {f.name: fc.area_um2(f) for f in forms}
    return fc.doc(forms, results, summaries, supply, areas, chosen, data, ["tt", "ss"], 12.0)


def test_the_document_names_the_chosen_form_and_its_figures_at_every_corner(data, window):
    text = _doc(data, window, "nulled_0p5", True)
    assert text.startswith("<!-- generated by douprim.studies.follower_comp")
    assert "Chosen: `nulled_0p5`" in text
    assert "| none | no compensation" in text and "| no: pm |" in text
    assert f"| nulled_0p5 | {FORM['nulled_0p5'].what} | {fc.mim_pf(data, (15.8, 15.8)):.2f} | 506 | +0.40 |" in text
    assert "| tt | 40.00 | +0.20 | -0.20 | +0.30 | +0.40 | 60.0 | inf |" in text
    assert "| ss | 40.00 | -0.30 |" in text
    assert "pending" not in text


def test_the_document_without_a_chosen_form_keeps_the_loops_a_pending_row(data, window):
    text = _doc(data, window, None, False)
    assert "No form meets every target" in text and "stay a row of the pending list" in text
    assert "Chosen:" not in text
    assert "| nulled_0p5 |" in text and text.count("| no: pm |") == 2


# -- one bench run -----------------------------------------------------------------------------------------
def test_one_run_of_the_form_none_at_tt_gives_every_figure(core, bias, tmp_path, monkeypatch):
    monkeypatch.setattr(fc, "RUNS", tmp_path)
    r = fc.run_one(FORM["none"], "tt", core, bias)
    assert (r["form"], r["corner"]) == ("none", "tt")
    assert 20e3 < r["fu_hz"] < 60e3 and 0 < r["idd"] < 100e-6
    assert all(math.isfinite(r[k]) for k in ("dev", "dev_route", "peak", "peak_route"))
    for tag in ("loops", "loops_route"):
        assert set(r[tag]) == {"m1side", "m2side"}
        for m in r[tag].values():
            assert {"pm_deg", "gm_db", "gm_floor_db", "fc_hz"} <= set(m)
    assert (tmp_path / "none" / "tt" / "cci_bias.spice").is_file()
