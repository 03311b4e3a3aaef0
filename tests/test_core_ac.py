# ---------------------------------------------------------------------------
# test_core_ac.py   the core AC study, its poles by hand and verdicts
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from douprim import ROOT, cells
from douprim.measure.closedloop import Implied
from douprim.primitives.resistor import SHEET
from douprim.sizer.data import load
from douprim.studies import core_ac as ca
from douprim.studies import core_poles as cp
from douprim.studies import follower_comp as fc

LO, HI = 28e3, 52e3                          # row fu's window


# -- the tt point (what `make test` runs of the study) -----------------------------------------------
@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    return ca.run_corner("tt", folder=tmp_path_factory.mktemp("core_ac_tt"))


def test_tt_h_holds_its_running_state_and_the_window(tt):
    assert tt["op"]["lo"] <= tt["op"]["idd"] <= tt["op"]["hi"]
    assert 28e3 <= tt["fig"]["fu_hz"] <= 52e3
    assert -100 < tt["fig"]["phase_deg"] < -90          # an integrator with its poles beyond f_u
    assert tt["f1_own"] > 0                             # tt's damping is positive


def test_tt_the_transient_reads_f_u_within_a_few_percent_of_the_ac(tt):
    # design review D2: the transient slopes read 1.9-4.7% under the AC crossing on the core before its
    # re-size; with the load's pole past 4 MHz the slope settles within 1-2 us, and the core AC study reads
    # -0.3 to +0.0% over the corners (core AC document)
    assert 0.95 < tt["fu_tran"] / tt["fig"]["fu_hz"] < 1.01


def test_tt_the_servos_do_not_act_above_1_khz(tt):
    assert tt["servo"]["db"] <= ca.SERVO_DB and tt["servo"]["deg"] <= ca.SERVO_DEG


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending todo:miss:core_hand_poles): with every pair of the drawn core's wiring in the "
    "bench, the AC's -3 dB point of v(d8)/(v(in) - v(isnk1)) at tt is 2.8 MHz, whose doublet alone would cost "
    "1.27 dB at 2 MHz; that figure also holds the couplings of d8 to the pair's source, well and gate nets (about "
    "80 fF), and H itself stays within 0.23 dB of the line at tt (core AC document)"))
def test_tt_the_load_mirror_s_doublet_costs_less_than_the_row_at_2_mhz(tt):
    # design review D1: the doublet of the d8 pole (zero at 2p) alone, at 2 MHz, against row mag_dev's 1 dB
    assert -1.0 < ca.doublet_db(tt["ac_poles"]["d8"]) < 0


def test_tt_h_stays_within_the_row_s_1_db_with_and_without_routing(tt):
    assert abs(tt["fig"]["dev_db"]) <= ca.MAG_LIMIT_DB and abs(tt["fig_route"]["dev_db"]) <= ca.MAG_LIMIT_DB


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending todo:miss:core_hand_poles): the d8 pole by hand (ngspice's capacitances) is "
    "1.8-2.7 times the AC's -3 dB point of v(d8)/(v(in) - v(isnk1)) over the seven corners (2.0 at tt), which "
    "also holds the pair's own input pole (its gate capacitance across the degeneration)"))
def test_tt_the_load_mirror_s_pole_by_hand_matches_the_ac(tt):
    assert ca.agree(tt["hand"]["d8"]["p_hz"], tt["ac_poles"]["d8"])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending todo:miss:sizer_load_pole): the sizer's load-mirror pole at tt (its bandwidth "
    "condition, 6.45 MHz) is 2.30 times the AC's d8 figure (2.80 MHz), past the 30% asked"))
def test_tt_the_sizer_s_load_pole_matches_the_ac(tt):
    from douprim.sizer.core_search import build, read_choice
    from douprim.sizer.data import load
    assert ca.pole_verdict(tt, build(load(kcal_csv=None), read_choice()))[0]


def test_tt_the_m2_side_loop_by_hand_matches_the_loop_break(tt):
    for tag, ls in (("", tt["loops"]), ("_route", tt["loops_route"])):
        assert ca.agree(tt["hand"]["loops"]["m2side" + tag]["fc_hz"], ls["m2side"]["fc_hz"])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending todo:miss:core_hand_poles): the `in` node's pole by hand (isnk1 held, the pair's "
    "gate bootstrapped by its degenerated source) is 0.55-0.66 times the AC's -3 dB point over the seven corners "
    "(0.59 at tt)"))
def test_tt_the_in_node_by_hand_matches_the_ac(tt):
    assert ca.agree(tt["hand"]["in"]["p_hz"], tt["ac_poles"]["in"])


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending todo:miss:core_hand_poles): the M1-side follower loop's crossover by hand is "
    "27-35% under the loop break's over the seven corners, 30.2% at tt"))
def test_tt_the_m1_side_loop_by_hand_matches_the_loop_break(tt):
    assert ca.agree(tt["hand"]["loops"]["m1side"]["fc_hz"], tt["loops"]["m1side"]["fc_hz"])


def test_tt_the_routing_capacitance_lowers_both_loops_crossovers(tt):
    for k in ca.LOOPS:
        assert tt["loops_route"][k]["fc_hz"] < tt["loops"][k]["fc_hz"]


# raises StudyError, not AssertionError: the study's operating-point check refuses the state it lands on
@pytest.mark.xfail(strict=True, raises=ca.StudyError, reason=(
    "listed miss (signoff/pending todo:miss:core_ac_false_start): started from design review D6's false state "
    "(the bias cell's string nodes at -12.6 kV) at ff_hot_rclow, ngspice 45 now lands on a non-physical state "
    "(xa.tm near 2.6e8 V) that the study's operating-point check refuses; the bench's own start values land on "
    "the running state"))
def test_a_start_from_the_false_state_lands_on_the_running_state(tmp_path):
    # design review D6's false state at ff_hot_rclow: the strings' nodes at -12.6 kV. The bench's aids bring
    # the solver back to the running state, and the check passes it only because it is that state.
    core, bias = cells.load(), cells.load(cells.DESIGN, "bias")
    own = ca.op_state("ff_hot_rclow", tmp_path / "own", core=core, bias=bias)
    false = ca.op_state("ff_hot_rclow", tmp_path / "false", ca.false_start(bias), core, bias)
    assert "false state" in (tmp_path / "false" / "deck.sp").read_text()
    assert false["idd"] == pytest.approx(own["idd"], rel=1e-4)
    assert max(abs(false["v"][n] - own["v"][n]) for n in own["v"]) < 1e-3      # the solver's tolerance


def test_the_operating_point_check_refuses_the_state_a_false_start_lands_on(tmp_path):
    bias = cells.load(cells.DESIGN, "bias")
    with pytest.raises(ca.StudyError, match="false operating point|outside the rails"):
        ca.op_state("ff_hot_rclow", tmp_path, ca.false_start(bias), bias=bias)
    assert "false state" in (tmp_path / "deck.sp").read_text()


# -- the M1-side loop closed: the second method on both cores at tt ---------------------------------
@pytest.fixture(scope="module")
def closed_bare(tmp_path_factory):
    folder = tmp_path_factory.mktemp("core_ac_closed_none")
    form = next(x for x in fc.FORMS if x.name == "none")
    core, bias = fc.core_form(cells.load(), form), fc.bias_form(cells.load(cells.DESIGN, "bias"), form)
    bias_path = folder / "cci_bias.spice"
    bias_path.write_text(bias.netlist(source=fc.SOURCE))
    return ca.run_closed("tt", core, bias, folder, fc.wiring(core), bias_path, fc.SOURCE)


@pytest.fixture(scope="module")
def closed_design(tmp_path_factory):
    return ca.run_closed("tt", folder=tmp_path_factory.mktemp("core_ac_closed_design"))


def test_the_closed_loop_methods_see_the_uncompensated_core_s_low_margin(closed_bare):
    # neither implied margin may be a lower bound
    for what in ("pm_peaking", "pm_overshoot"):
        assert closed_bare[what].value < 25 and not closed_bare[what].at_least
    assert closed_bare["z"]["peaking_db"] > 6


def test_the_compensated_core_s_impedance_peaking_implies_over_40_deg(closed_design):
    assert closed_design["pm_peaking"].value > 40


# -- the operating-point check (douprim.measure.opcheck; its cases in tests/test_opcheck.py) --------
def test_the_study_s_op_check_fails_a_false_state_as_a_study_error():
    vals = {"v(ina)": 0.4, "i(vdd)": -15e-6}
    assert ca.check_op(vals, ["ina"], 1.8, 12.5e-6, "tt")["idd"] == pytest.approx(15e-6)
    with pytest.raises(ca.StudyError, match="tt: false operating point"):
        ca.check_op(dict(vals, **{"i(vdd)": -6.7e-3}), ["ina"], 1.8, 12.5e-6, "tt")
    with pytest.raises(ca.StudyError, match=r"tt: false operating point: 1 nodes outside the rails, ina at 1.851"):
        ca.check_op(dict(vals, **{"v(ina)": 1.851}), ["ina"], 1.8, 12.5e-6, "tt")


# -- the loop-break copy of the core ----------------------------------------------------------------
def test_the_loop_break_copy_moves_every_pmos_gate_and_nothing_else():
    # the variant's netlist against the committed cell's, line by line: only the two header lines, the
    # .subckt and .ends lines and the eight gates of M5 and M6 differ
    core = cells.load()
    text = (ROOT / "cells" / "cci_core.spice").read_text()
    lb = ca.loop_break_core(core).netlist(source=ca.LB_SOURCE)
    assert len(lb.splitlines()) == len(text.splitlines())
    changed = [(a, b) for a, b in zip(text.splitlines(), lb.splitlines()) if a != b]
    moved = [b for _, b in changed if b.startswith(("XM5_", "XM6_"))]
    assert len(moved) == 8 and len(changed) == 8 + 4
    for a, b in changed:
        if b.startswith("XM5_"):
            assert b == a.replace(" ib1a ", " ib1a_g ", 1)
        elif b.startswith("XM6_"):
            assert b == a.replace(" ib1b ", " ib1b_g ", 1)
    assert lb.splitlines()[4] == ".subckt cci_core_lb " + " ".join(core.ports) + " ib1a_g ib1b_g"


def test_a_core_whose_pmos_gate_is_elsewhere_or_missing_fails():
    core = cells.load()
    swapped = [cells.Instance(i.primitive, [(n, (nets[0], "ib1a", *nets[2:])) if n == "M6" else (n, nets)
                                            for n, nets in i.members]) for i in core.instances]
    with pytest.raises(ca.StudyError, match="M6's gate is ib1a, not ib1b"):
        ca.loop_break_core(cells.Cell(core.name, core.ports, swapped, core.sizes))
    without = [i for i in core.instances if "M5" not in i.names]
    with pytest.raises(ca.StudyError, match=r"no member \['M5', 'M6'\]"):
        ca.loop_break_core(cells.Cell(core.name, core.ports, without, core.sizes))


# -- the hand formulas ------------------------------------------------------------------------------
def _unit(path, member, d, g, s, **v):
    return {"path": path, "label": path, "member": member, "d": d, "g": g, "s": s, "b": "0"}, {
        f"@{path}[{q}]": v.get(q, 0.0) for q in cp.PARAMS}


def test_node_capacitance_sums_each_terminal_by_hand():
    u1, v1 = _unit("m1", "MA", "n", "x", "y", cdd=2e-15, cgdo=1e-15, capbd=3e-15)
    u2, v2 = _unit("m2", "MB", "z", "n", "w", cgg=10e-15, cgso=1e-15, cgdo=1e-15, cgs=-6e-15)
    vals = {**v1, **v2}
    assert cp.node_cap(vals, [u1, u2], "n") == pytest.approx(6e-15 + 12e-15)
    # a bootstrap of 0.5 on m2 takes half of its -cgs + cgso = 7 fF
    assert cp.node_cap(vals, [u1, u2], "n", boot={"m2": 0.5}) == pytest.approx(18e-15 - 3.5e-15)
    with pytest.raises(cp.PoleError, match="no device terminal"):
        cp.node_cap(vals, [u1, u2], "nowhere")


def test_a_stack_s_source_conductance_by_hand():
    # one unit: gm + gmbs + gds; two equal units (a = 12, gds = 1 uS): solve the chain by hand
    u, v = _unit("t", "M", "o", "g", "x", gm=10e-6, gmbs=1e-6, gds=1e-6)
    assert cp.chain_conductance(v, [u]) == pytest.approx(12e-6)
    u2, v2 = _unit("b", "M", "x", "g", "s", gm=10e-6, gmbs=1e-6, gds=1e-6)
    # v_x = -i/a, v_s = (gds v_x - i)/a = -i (gds/a + 1)/a -> G = a^2/(a + gds) = 144/13 uS
    assert cp.chain_conductance({**v, **v2}, [u, u2]) == pytest.approx(144e-6 / 13)


def test_the_bootstrap_gain_by_hand_and_a_missing_degeneration():
    u, v = _unit("p", "M7", "d", "g", "ta", gm=10e-6, gmbs=2e-6, gds=0.0, id=-1e-6)
    u2, v2 = _unit("q", "M8", "d2", "g2", "tb", gm=10e-6, gmbs=2e-6, gds=0.0, id=-1e-6)
    vals = {**v, **v2, "v(ta)": 1.0, "v(tb)": 1.0, "v(tc)": 1.1}
    # R = 0.1 V / 1 uA = 100 kOhm: A = 1.0 / (1 + 1.2) = 0.4545
    assert cp.bootstrap(vals, [u, u2], ("M7", "M8"), "tc") == pytest.approx({"p": 1 / 2.2, "q": 1 / 2.2})
    with pytest.raises(cp.PoleError, match="no positive degeneration"):
        cp.bootstrap(dict(vals, **{"v(tc)": 1.0}), [u, u2], ("M7", "M8"), "tc")
    # a split tail's string carries no current: the side's resistance is given, not read
    split = dict(vals, **{"v(tc)": 1.0})
    assert cp.bootstrap(split, [u, u2], ("M7", "M8"), "tc", 100e3) == pytest.approx({"p": 1 / 2.2, "q": 1 / 2.2})
    with pytest.raises(cp.PoleError, match="no positive degeneration"):
        cp.bootstrap(split, [u, u2], ("M7", "M8"), "tc", 0.0)


def test_a_follower_loop_s_low_frequency_gain_by_hand():
    # T0 = a_f gm_p / (G1 G2' - a_f gds_f), G1 = gds_f + g_b, G2' = G2 + a_f (M2 branch: its chain)
    f = np.logspace(2, 9, 141)
    units, vals = [], {}
    for path, member, d, g, s, kw in [
            ("f", "M3", "n1", "vc", "n2", dict(gm=10e-6, gmbs=2e-6, gds=0.1e-6, cdd=1e-15, css=50e-15)),
            ("p", "M5", "n2", "n1", "vdd", dict(gm=20e-6, gds=0.05e-6, cgg=100e-15, cdd=20e-15)),
            ("b", "NB", "n1", "bb", "vdd", dict(gds=0.01e-6, cdd=5e-15)),
            ("m2", "M2", "out", "vdd", "n2", dict(gm=5e-6, gmbs=1e-6, gds=0.02e-6))]:
        u, v = _unit(path, member, d, g, s, **kw)
        units.append(u)
        vals.update(v)
    r = cp.follower_loop(vals, units, f, "M3", "M5", {"n1"}, "n2", "M2")
    a_f, g1, g2 = 12.1e-6, 0.11e-6, 0.05e-6 + 6.02e-6
    t0 = a_f * 20e-6 / (g1 * (g2 + a_f) - a_f * 0.1e-6)
    assert 20 * math.log10(abs(r["t"][0])) == pytest.approx(20 * math.log10(t0), abs=0.05)
    assert r["c1"] == pytest.approx(1e-15 + 100e-15 + 5e-15) and r["c2"] == pytest.approx(50e-15 + 20e-15)
    assert r["fc_hz"] > 0 and 0 < r["pm_deg"] < 180


def test_the_minus_3_db_point_of_one_pole_and_a_record_that_never_falls():
    f = np.logspace(2, 9, 141)
    x = 1 / (1 + 1j * f / 2e6)
    assert ca.minus3db(f, x, 30e3) == pytest.approx(2e6, rel=2e-3)
    with pytest.raises(ca.StudyError, match="never falls 3 dB"):
        ca.minus3db(f, np.ones_like(f), 30e3)


def test_the_doublet_by_hand():
    # design review D1: a doublet at p costs 1 dB at 2 MHz when p = 3.3 MHz
    assert ca.doublet_db(3.3e6) == pytest.approx(20 * math.log10(math.sqrt(1 + (1 / 3.3) ** 2) /
                                                                 math.sqrt(1 + (2 / 3.3) ** 2)), abs=1e-9)
    assert -1.05 < ca.doublet_db(3.3e6) < -0.95
    assert ca.doublet_db(0.3e6) < ca.doublet_db(3e6) < 0     # the lower the pole, the deeper


def test_the_servo_effect_picks_the_largest_difference_above_1_khz():
    f = np.array([100.0, 1e3, 1e4, 1e5])
    h = np.array([1.0, 1.0, 1.0, 1.0], dtype=complex)
    hf = np.array([2.0, 1.0, 1.0001, 0.999], dtype=complex)     # 100 Hz left out; 1e5 Hz the larger
    e = ca.servo_effect(f, h, hf)
    assert e["db"] == pytest.approx(-20 * math.log10(0.999)) and e["deg"] == pytest.approx(0, abs=1e-12)
    e2 = ca.servo_effect(f, h, hf[[0, 1, 3, 2]])
    assert e2["db"] == pytest.approx(e["db"])


# -- the study's own limits -------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, ok", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_a_hand_pole_just_inside_and_past_30_percent_either_side(ratio, ok):
    assert ca.agree(ratio * 2e6, 2e6) is ok


def _result(corner, dev=-5.0, fu=40e3, pm=30.0, servo_db=0.0, hand_ratio=1.0, gm=20.0, peak=-0.5):
    fig = {"fu_hz": fu, "phase_deg": -93.0, "dev_db": dev, "dev_hz": 1e6, "mag_dev_db": abs(dev), "f1_hz": 600.0,
           "peak_db": peak, "peak_hz": 2e6}
    loop = {"fc_hz": 10e6, "pm_deg": pm, "t0_db": 60.0, "gm_db": gm, "gm_hz": 100e6, "gm_floor_db": None}
    hand_loop = {"fc_hz": 10e6 * hand_ratio, "pm_deg": pm}
    return {"corner": corner, "m_sub": 2, "fig": fig, "fig_route": dict(fig), "servo": {"db": servo_db, "deg": 0.0},
            "loops": {k: dict(loop) for k in ca.LOOPS}, "loops_route": {k: dict(loop) for k in ca.LOOPS},
            "ac_poles": {"d8": 0.3e6, "in": 20e6},
            "hand": {"d8": {"p_hz": 0.3e6 * hand_ratio}, "in": {"p_hz": 20e6 * hand_ratio},
                     "loops": {k + t: dict(hand_loop) for k in ca.LOOPS for t in ("", "_route")}}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_judge_picks_the_largest_deviation_and_the_least_margin_in_either_order(order):
    rows = [_result("tt", dev=-5.0, pm=40.0), _result("fs_hot", dev=+5.5, pm=17.0)]
    j = ca.judge([rows[i] for i in order])
    assert (j["worst"]["corner"], j["worst"]["dev_db"]) == ("fs_hot", 5.5)
    assert j["least_pm"][0] == "fs_hot" and j["least_pm"][2]["pm_deg"] == 17.0
    assert j["outside"] == [] and j["verdicts"]["hand_poles"][0] and j["verdicts"]["servo_inactive"][0]


@pytest.mark.parametrize("fu, outside", [(27.99e3, True), (28.01e3, False), (51.99e3, False), (52.01e3, True)])
def test_judge_flags_f_u_just_past_either_end_of_the_window(fu, outside):
    assert (ca.judge([_result("tt", fu=fu)])["outside"] == ["tt"]) is outside


@pytest.mark.parametrize("route", [False, True])
@pytest.mark.parametrize("dev, met", [(-0.999, True), (-1.001, False), (0.999, True), (1.001, False)])
def test_the_magnitude_verdict_just_inside_and_past_one_db_with_and_without_routing(dev, met, route):
    r = _result("fs_hot", dev=0.1)
    r["fig_route" if route else "fig"] = dict(r["fig"], dev_db=dev)
    assert ca.judge([r])["verdicts"]["mag_dev"][0] is met


@pytest.mark.parametrize("fu, met", [(27.99e3, False), (28.01e3, True), (51.99e3, True), (52.01e3, False)])
def test_the_window_verdict_just_past_either_end(fu, met):
    assert ca.judge([_result("fs_hot", fu=fu)])["verdicts"]["fu_window"][0] is met


@pytest.mark.parametrize("db, met", [(0.9e-3, True), (1.1e-3, False)])
def test_the_servo_verdict_just_inside_and_past_its_limit(db, met):
    assert ca.judge([_result("tt", servo_db=db)])["verdicts"]["servo_inactive"][0] is met


def test_a_hand_pole_off_by_more_than_30_percent_is_a_missed_target():
    j = ca.judge([_result("tt", hand_ratio=0.5)])
    assert not j["verdicts"]["hand_poles"][0] and ("tt", "d8 pole") in j["hand_off"]


def test_a_pole_of_no_conductance_or_capacitance_and_a_value_not_printed_fail():
    with pytest.raises(cp.PoleError, match="positive conductance and capacitance"):
        cp.pole(0.0, 1e-12)
    with pytest.raises(cp.PoleError, match="positive conductance and capacitance"):
        cp.pole(1e-6, -1e-12)
    u, _v = _unit("m1", "MA", "n", "x", "y")
    with pytest.raises(cp.PoleError, match=r"printed no @m1\[cgg\]"):
        cp.node_cap({}, [u], "x")


def test_the_pair_s_well_is_the_string_s_midpoint_and_one_net():
    core = cells.load()
    assert ca.pair_well(core) == ("tm" if core.sizes["tail_form"] == "split" else "tc")
    moved = cells.Cell(core.name, core.ports, [
        cells.Instance(i.primitive, [(n, (*nets[:3], "vdd") if n == "M8" else nets) for n, nets in i.members])
        for i in core.instances], core.sizes)
    with pytest.raises(ca.StudyError, match="not on one well"):
        ca.pair_well(moved)


def test_each_side_s_degeneration_is_half_the_string_at_the_corner():
    from douprim.sizer.core import r_degen
    from douprim.sizer.core_search import build, read_choice
    from douprim.sizer.data import load
    data = load(kcal_csv=None)
    d = build(data, read_choice())
    for c in ("tt", "ss_cold_rclow"):
        assert ca.degeneration_side(c) == pytest.approx(r_degen(data, c, d, True) / 2)
    # the card's TC raises xhigh_po cold: the cold side is the larger
    assert ca.degeneration_side("ss_cold_rclow") > ca.degeneration_side("ff_hot_rclow")


@pytest.mark.parametrize("ratio, ok", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_the_sizer_s_pole_verdict_just_inside_and_past_30_percent_either_side(monkeypatch, ratio, ok):
    from douprim.sizer.core_search import build, read_choice
    from douprim.sizer.data import load
    monkeypatch.setattr(ca, "load_pole", lambda *a, **k: {"pole_hz": ratio * 4e6})
    r = {"corner": "tt", "ac_poles": {"d8": 4e6}}
    got = ca.pole_verdict(r, build(load(kcal_csv=None), read_choice()))
    assert got[0] is ok and f"({ratio:.2f};" in got[1]


# -- the follower loops' verdicts -------------------------------------------------------------------
def test_room_is_the_distance_to_the_nearer_end_of_the_window():
    assert ca.room(LO * 1.05, (LO, HI)) == pytest.approx(0.05)
    assert ca.room(HI * 0.96, (LO, HI)) == pytest.approx(0.04)
    assert ca.room(LO * 0.99, (LO, HI)) == pytest.approx(-0.01)
    assert ca.room(HI * 1.02, (LO, HI)) == pytest.approx(-0.02)


@pytest.mark.parametrize("where", ["loops", "loops_route"])
@pytest.mark.parametrize("loop", list(ca.LOOPS))
@pytest.mark.parametrize("pm, gm, met", [(45.01, 20.0, True), (44.99, 20.0, False), (60.0, 10.01, True),
                                         (60.0, 9.99, False)])
def test_the_loop_verdict_just_inside_and_past_45_deg_and_10_db_on_either_loop_bare_and_routed(where, loop, pm,
                                                                                               gm, met):
    r = _result("tt", pm=60.0, gm=20.0)
    r[where][loop] = dict(r[where][loop], pm_deg=pm, gm_db=gm)
    ok, why = ca.loop_verdict([r])
    assert ok is met
    assert why.endswith(f"under: tt {loop}{' +200 fF' if where == 'loops_route' else ''}") is not met


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_loop_verdict_names_the_least_pm_and_gm_in_either_order(order):
    a, b = _result("tt", pm=60.0, gm=20.0), _result("fs_hot", pm=60.0, gm=20.0)
    a["loops"]["m2side"]["pm_deg"] = 50.0
    b["loops_route"]["m1side"]["pm_deg"] = 48.0
    a["loops_route"]["m1side"]["gm_db"] = 12.0
    b["loops"]["m2side"]["gm_db"] = 15.0
    ok, why = ca.loop_verdict([(a, b)[i] for i in order])
    assert ok and why.startswith("least PM 48.0 deg (m1side +200 fF, fs_hot), least GM 12.0 dB (m1side +200 fF, tt);")


def test_an_infinite_gain_margin_is_reported_over_its_floor():
    r = _result("tt", pm=60.0, gm=math.inf)
    for ls in (r["loops"], r["loops_route"]):
        for m in ls.values():
            m.update(gm_hz=None, gm_floor_db=42.0)
    ok, why = ca.loop_verdict([r])
    assert ok and "least GM over 42 dB (no phase crossover)" in why
    r["loops"]["m2side"].update(gm_db=15.0, gm_hz=80e6, gm_floor_db=None)     # a finite one is the least
    assert "least GM 15.0 dB (m2side, tt)" in ca.loop_verdict([r])[1]


def test_the_loop_verdict_with_no_loop_fails():
    with pytest.raises(ca.StudyError, match="no loop to judge"):
        ca.loop_verdict([])
    r = dict(_result("tt"), loops={}, loops_route={})
    with pytest.raises(ca.StudyError, match="no loop to judge"):
        ca.loop_verdict([r])


@pytest.mark.parametrize("what", ["pm_deg", "gm_db"])
def test_a_garbled_loop_margin_fails(what):
    r = _result("tt", pm=60.0, gm=20.0)
    r["loops"]["m1side"][what] = math.nan
    with pytest.raises(ca.StudyError, match="not"):
        ca.loop_verdict([r])


@pytest.mark.parametrize("floor, met", [(10.01, True), (9.99, False)])
def test_a_gain_margin_past_the_sweep_is_judged_by_its_floor(floor, met):
    r = _result("tt", pm=60.0, gm=20.0)
    r["loops"]["m2side"].update(gm_db=math.inf, gm_hz=None, gm_floor_db=floor)
    assert ca.loop_verdict([r])[0] is met


@pytest.mark.parametrize("tag", ["fig", "fig_route"])
@pytest.mark.parametrize("what", ["dev_db", "peak_db"])
def test_judge_fails_on_a_figure_that_is_not_a_number(tag, what):
    r = _result("tt")
    r[tag] = dict(r[tag], **{what: math.nan})
    with pytest.raises(ca.StudyError, match="not"):
        ca.judge([r])


def _closed(corner, peaking, overshoot):
    return {"corner": corner, "pm_peaking": peaking, "pm_overshoot": overshoot}


@pytest.mark.parametrize("what", ["pm_peaking", "pm_overshoot"])
@pytest.mark.parametrize("offset, met", [(ca.CLOSED_TOL_DEG - 0.01, True), (ca.CLOSED_TOL_DEG + 0.01, False),
                                         (-ca.CLOSED_TOL_DEG + 0.01, True), (-ca.CLOSED_TOL_DEG - 0.01, False)])
def test_the_closed_verdict_just_inside_and_past_its_tolerance_either_side(what, offset, met):
    c = dict(_closed("tt", Implied(50.0, False), Implied(50.0, False)), **{what: Implied(50.0 + offset, False)})
    ok, why = ca.closed_verdict([_result("tt", pm=50.0)], [c])
    assert ok is met and ("(off)" in why) is not met


@pytest.mark.parametrize("bound, met", [(50.0 + ca.CLOSED_TOL_DEG - 0.01, True), (20.0, True),
                                        (50.0 + ca.CLOSED_TOL_DEG + 0.01, False)])
def test_an_at_least_bound_agrees_when_the_loop_break_is_over_it_less_the_tolerance(bound, met):
    c = _closed("tt", Implied(50.0, False), Implied(bound, True))
    ok, why = ca.closed_verdict([_result("tt", pm=50.0)], [c])
    assert ok is met and f"overshoot at least {bound:.1f} deg" in why


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_closed_verdict_takes_its_own_corner_s_loop_break_in_either_order(order):
    rows = [_result("tt", pm=60.0), _result("fs_hot", pm=30.0)]
    c = _closed("fs_hot", Implied(31.0, False), Implied(29.0, False))
    assert ca.closed_verdict([rows[i] for i in order], [c])[0]


def test_a_closed_run_with_no_loop_break_at_its_corner_or_no_closed_run_fails():
    c = _closed("ss_cold_rclow", Implied(50.0, False), Implied(50.0, False))
    with pytest.raises(ca.StudyError, match="no loop break at ss_cold_rclow"):
        ca.closed_verdict([_result("tt", pm=50.0)], [c])
    with pytest.raises(ca.StudyError, match="no closed-loop run"):
        ca.closed_verdict([_result("tt", pm=50.0)], [])


@pytest.mark.parametrize("loop", list(ca.LOOPS))
@pytest.mark.parametrize("ratio, met", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_the_hand_loop_verdict_just_inside_and_past_30_percent_on_either_loop(loop, ratio, met):
    r = _result("tt")
    r["hand"]["loops"][loop] = dict(r["hand"]["loops"][loop], fc_hz=ratio * r["loops"][loop]["fc_hz"])
    for k in ca.LOOPS:                       # the routed crossovers do not count
        r["hand"]["loops"][k + "_route"]["fc_hz"] *= 2
    assert ca.hand_loop_verdict(r)[0] is met


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_m1side_picks_the_least_bare_m1_side_margin_in_either_order(order):
    a, b = _result("tt", pm=60.0), _result("fs_hot", pm=60.0)
    a["loops"]["m1side"]["pm_deg"] = 50.0
    b["loops"]["m1side"]["pm_deg"] = 55.0
    b["loops"]["m2side"]["pm_deg"] = 40.0         # another loop's and the routed margins do not count
    b["loops_route"]["m1side"]["pm_deg"] = 40.0
    assert ca.least_m1side([(a, b)[i] for i in order]) == "tt"


def test_least_m1side_of_no_corner_fails():
    with pytest.raises(ca.StudyError, match="no corner"):
        ca.least_m1side([])


# -- the closed loop's impedance reference ----------------------------------------------------------
def _z(f, fz, r=1e3, f0=8e6, q=1.5):
    """A resistance and an inductance (its zero at fz) under a resonance at f0."""
    return r * (1 + 1j * f / fz) / (1 + 1j * f / (q * f0) - (f / f0) ** 2)


@pytest.mark.parametrize("fz", [30e3, 50e3, 150e3])
def test_z_reference_picks_the_point_nearest_20_db_a_decade_in_its_band(fz):
    f = np.logspace(2, 9, 141)
    fine = np.logspace(math.log10(ca.Z_REF_BAND[0]), math.log10(ca.Z_REF_BAND[1]), 20001)
    slope = np.gradient(20 * np.log10(np.abs(_z(fine, fz))), np.log10(fine))
    best = fine[np.argmin(np.abs(slope - 20))]
    assert ca.Z_REF_BAND[0] * 1.2 < best < ca.Z_REF_BAND[1] / 1.2       # the slope crosses inside the band
    assert abs(math.log10(ca.z_reference(f, _z(f, fz)) / best)) <= 1 / 20   # within one point of the sweep


def test_z_reference_of_a_record_with_no_inner_point_in_its_band_fails():
    for f in (np.logspace(7, 9, 41), np.logspace(2, math.log10(ca.Z_REF_BAND[0]) + 0.01, 60)):
        with pytest.raises(ca.StudyError, match="no inner point"):
            ca.z_reference(f, _z(f, 50e3))


# -- the study's new verdicts in judge --------------------------------------------------------------
@pytest.mark.parametrize("fu, met", [(LO * (1 + ca.ROOM_AIM + 1e-4), True), (LO * (1 + ca.ROOM_AIM - 1e-4), False),
                                     (HI * (1 - ca.ROOM_AIM - 1e-4), True), (HI * (1 - ca.ROOM_AIM + 1e-4), False)])
def test_the_room_verdict_just_inside_and_past_3_percent_at_either_end(fu, met):
    assert ca.judge([_result("fs_hot", fu=fu)])["verdicts"]["fu_room"][0] is met


@pytest.mark.parametrize("where", ["fig", "fig_route"])
@pytest.mark.parametrize("dev, met", [(-ca.MAG_CORE_DB + 1e-3, True), (-ca.MAG_CORE_DB - 1e-3, False),
                                      (ca.MAG_CORE_DB - 1e-3, True), (ca.MAG_CORE_DB + 1e-3, False)])
def test_the_core_s_magnitude_verdict_just_inside_and_past_0_7_db_bare_and_routed(where, dev, met):
    r = _result("fs_hot", dev=0.1)
    r[where] = dict(r[where], dev_db=dev)
    assert ca.judge([r])["verdicts"]["mag_core"][0] is met


@pytest.mark.parametrize("where", ["fig", "fig_route"])
@pytest.mark.parametrize("peak, met", [(ca.PEAK_MAX_DB - 1e-3, True), (ca.PEAK_MAX_DB + 1e-3, False)])
def test_the_peak_verdict_just_inside_and_past_1_db_bare_and_routed(where, peak, met):
    r = _result("fs_hot", peak=0.1)
    r[where] = dict(r[where], peak_db=peak)
    assert ca.judge([r])["verdicts"]["peak_2_10mhz"][0] is met


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_judge_names_the_least_room_and_the_largest_core_deviation_and_peak_in_either_order(order):
    a = _result("tt", fu=LO * 1.10, dev=0.3, peak=0.2)
    b = _result("fs_hot", fu=HI * 0.95, dev=-0.5, peak=0.6)
    b["fig_route"] = dict(b["fig_route"], dev_db=0.1, peak_db=-0.2)
    v = ca.judge([(a, b)[i] for i in order])["verdicts"]
    assert "least room +5.0% (fs_hot)" in v["fu_room"][1]
    assert "largest 0.50 dB (fs_hot)" in v["mag_core"][1]
    assert "rise over the line +0.60 dB (fs_hot)" in v["peak_2_10mhz"][1]


@pytest.mark.parametrize("pm, gm, met", [(45.01, 10.01, True), (44.99, 20.0, False), (60.0, 9.99, False)])
def test_judge_s_follower_loops_verdict_holds_both_margins(pm, gm, met):
    assert ca.judge([_result("tt", pm=pm, gm=gm)])["verdicts"]["follower_loops"][0] is met


# -- the compensation's parts -----------------------------------------------------------------------
def test_the_committed_core_s_compensation_is_each_loop_s_miller_mim_and_nulling_resistor():
    core = cells.load()
    k = load(kcal_csv=None).kit["tt"]
    prims = {n: i.primitive for i in core.instances for n in i.names}
    got = ca.compensation(core, "tt")
    assert set(got) == set(ca.LOOPS)
    for loop, (cc, rz) in (("m1side", ("CC1", "RZ1")), ("m2side", ("CC2", "RZ2"))):
        m, r = prims[cc], prims[rz]
        c = m.multiplier * (k.c_mim_area_f_per_um2 * m.w * m.l + k.c_mim_perim_f_per_um * 2 * (m.w + m.l))
        (c_got, r_got), c1_extra = got[loop]
        assert c_got == pytest.approx(c, rel=0.05)
        assert r_got == pytest.approx(SHEET[r.kind] * r.ratio[0] * r.l / r.w)
        assert c1_extra == 0.0                       # the design has no MiM from a gate node to vdd


def test_a_core_without_the_parts_has_no_compensation_and_one_without_nulling_resistors_no_rz():
    core = cells.load()
    bare = cells.Cell(core.name, core.ports, fc.strip(core), core.sizes)
    assert ca.compensation(bare, "tt") == {k: (None, 0.0) for k in ca.LOOPS}
    no_rz = cells.Cell(core.name, core.ports, [i for i in core.instances if not {"RZ1", "RZ2"} & set(i.names)],
                       core.sizes)
    full, got = ca.compensation(core, "tt"), ca.compensation(no_rz, "tt")
    assert all(got[k] == ((full[k][0][0], 0.0), 0.0) for k in ca.LOOPS)
