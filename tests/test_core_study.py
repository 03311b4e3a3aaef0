# ---------------------------------------------------------------------------
# test_core_study.py  tests of the core study
# ---------------------------------------------------------------------------
"""The core study (douprim.studies.core_study): its picks and limits on made-up points, its
readers on garbled input, and the tt points of the study on the sized core (ngspice)."""
import math

import numpy as np
import pytest

from douprim.studies import core_study as cs

AIM = cs.MARGIN_AIM_V


def pts(margins, start=0.5e-6, step=0.05e-6):
    """Sweep points with one worst margin each, output currents from start in steps."""
    return [{"iout": start + k * step, "worst": ("M1", m)} for k, m in enumerate(margins)]


# -- swing range and its limit --------------------------------------------------------------------------
def test_swing_range_is_the_unbroken_run_around_the_centre():
    p = pts([0.01, 0.05, 0.05, 0.05, 0.01, 0.05])          # 0.50 ... 0.75 uA
    lo, hi = cs.swing_range(p, 0.6e-6)
    assert (round(lo * 1e9), round(hi * 1e9)) == (550, 650)


def test_swing_range_just_past_the_30_mv_aim():
    inside = pts([AIM + 1e-4, AIM + 1e-4, AIM + 1e-4])
    past = pts([AIM - 1e-4, AIM + 1e-4, AIM + 1e-4])
    assert cs.swing_range(inside, 0.55e-6) == pytest.approx((0.5e-6, 0.6e-6))
    assert cs.swing_range(past, 0.55e-6) == pytest.approx((0.55e-6, 0.6e-6))
    assert cs.swing_range(pts([AIM - 1e-4] * 3), 0.55e-6) is None


def test_swing_range_does_not_depend_on_the_points_order():
    p = pts([0.01, 0.05, 0.05, 0.05, 0.01])
    assert cs.swing_range(p, 0.6e-6) == cs.swing_range(list(reversed(p)), 0.6e-6)


def test_holds_within_half_a_step_and_just_past_it():
    step = cs.SWEEP_UA[2] * 1e-6
    assert cs.holds((1.0e-6, 1.5e-6), 1.25e-6, 0.25e-6)
    assert cs.holds((1.0e-6 + 0.49 * step, 1.5e-6), 1.25e-6, 0.25e-6)
    assert not cs.holds((1.0e-6 + 0.51 * step, 1.5e-6), 1.25e-6, 0.25e-6)
    assert not cs.holds((1.0e-6, 1.5e-6 - 0.51 * step), 1.25e-6, 0.25e-6)
    assert not cs.holds(None, 1.25e-6, 0.25e-6)


def test_nothing_to_judge_fails():
    with pytest.raises(cs.StudyError):
        cs.swing_range([], 1e-6)
    with pytest.raises(cs.StudyError):
        cs.point_at([], 1e-6)


def test_point_at_takes_the_nearest_either_way():
    p = pts([0.1, 0.2, 0.3])
    assert cs.point_at(p, 0.56e-6)["worst"][1] == 0.2
    assert cs.point_at(list(reversed(p)), 0.56e-6)["worst"][1] == 0.2


def test_the_lesser_opinion_decides_whichever_it_is():
    both, worst = cs.lesser_of({"M7_0": 0.10, "M7_1": 0.08, "M2_0": 0.30}, {"M7": 0.12, "M2": 0.05})
    assert worst == ("M2", 0.05) and both["M7"] == 0.08
    both, worst = cs.lesser_of({"M7_0": 0.10, "M2_0": 0.04}, {"M7": 0.12, "M2": 0.05})
    assert worst == ("M2", 0.04)
    both, worst = cs.lesser_of({"bench MN1": 0.02, "M7_0": 0.1}, {"M7": 0.1})
    assert worst == ("bench MN1", 0.02)
    with pytest.raises(cs.StudyError):
        cs.lesser_of({}, {})


# -- IM3 slope, statistics, the input convention ------------------------------------------------------------
def test_im3_slope_of_a_third_order_product_in_either_order():
    a = {"amp_ua": 0.5, "im3_dbc": -70.0}
    b = {"amp_ua": 1.0, "im3_dbc": -70.0 + 2 * 20 * math.log10(2)}
    assert cs.im3_slope([a, b]) == pytest.approx(2.0)
    assert cs.im3_slope([b, a]) == pytest.approx(2.0)
    with pytest.raises(cs.StudyError):
        cs.im3_slope([a])
    with pytest.raises(cs.StudyError):
        cs.im3_slope([a, dict(a)])


def test_stats_and_bad_samples():
    s = cs.stats([1.0, 2.0, 3.0])
    assert s["mean"] == 2.0 and s["sigma"] == pytest.approx(1.0) and s["three_sigma"] == pytest.approx(3.0)
    for bad in ([1.0], [1.0, float("nan")], []):
        with pytest.raises(cs.StudyError):
            cs.stats(bad)


def test_the_block_sees_half_the_difference_of_the_cores():
    assert list(cs.combine([2.0, -1.0], [0.0, 1.0])) == [1.0, -1.0]
    assert cs.one_core_share(75e-9) == pytest.approx(75e-9 * math.sqrt(2))
    with pytest.raises(cs.StudyError):
        cs.combine([1.0, 2.0], [1.0])
    # two independent cores of equal sigma: the block's sigma is one core's over sqrt(2)
    rng = np.random.default_rng(7)
    a, b = rng.normal(0, 1, 20000), rng.normal(0, 1, 20000)
    assert np.std(cs.combine(a, b)) == pytest.approx(1 / math.sqrt(2), rel=0.02)


# -- the group netlists of the offset runs ------------------------------------------------------------------
NET = """* test
.subckt cci_core in out
XM7_0 vc in ta tc sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
XM8_0 d8 isnk1 tb tc sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
XM9_0 d8 d8 vss vss sky130_fd_pr__nfet_01v8 W=16 L=20 nf=1
XR1a_0 ta tc vss sky130_fd_pr__res_xhigh_po_5p73 L=20 mult=1
.ends cci_core
"""


def test_mismatch_kept_on_one_group_alone():
    out = cs.mismatch_netlist(NET, ("M7", "M8"))
    lines = {ln.split()[0]: ln for ln in out.splitlines() if ln.startswith("X")}
    assert "mult" not in lines["XM7_0"] and "mult" not in lines["XM8_0"]
    assert lines["XM9_0"].endswith("mult=1e12")
    assert "mult=1e12" in lines["XR1a_0"] and "mult=1 " not in lines["XR1a_0"] + " "
    assert cs.mismatch_netlist(NET, None) == NET


def test_a_group_that_leaves_nothing_to_switch_fails():
    with pytest.raises(cs.StudyError):
        cs.mismatch_netlist(NET, ("M7", "M8", "M9", "R1a"))


# -- readers -----------------------------------------------------------------------------------------------
def test_read_sweep_good_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" i(iset)  iout  v(vc)\n 2.0e-07 2.0e-07 9.1e-01\n 2.5e-07 2.5e-07 9.0e-01\n")
    rows = cs.read_sweep(good)
    assert rows[1]["v(vc)"] == 0.9 and len(rows) == 2
    with pytest.raises(cs.StudyError, match="no sweep table"):
        cs.read_sweep(tmp_path / "missing.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(cs.StudyError, match="no sweep point"):
        cs.read_sweep(empty)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("a b\n1 2\n3\n")
    with pytest.raises(cs.StudyError, match="fields"):
        cs.read_sweep(ragged)
    word = tmp_path / "word.txt"
    word.write_text("a b\n1 x\n")
    with pytest.raises(cs.StudyError, match="not a number"):
        cs.read_sweep(word)


def test_kit_resistor_coefficient_read_and_refused():
    assert cs.kit_res_coefficient() == pytest.approx(0.0464)            # xhigh_po, the degeneration's kind
    assert cs.kit_res_coefficient(kind="high_po") == pytest.approx(0.0206)
    with pytest.raises(cs.StudyError):
        cs.kit_res_coefficient("+ sw_mm_sky130_fd_pr__res_generic_po = 1.2e-01\n")


def test_bench_mirror_units_whole_and_just_past():
    from douprim import corebench, spice
    assert corebench.whole_units(3.25, 0.25, "isnk") == 13
    for bad in (3.26, 0.1, 0.0):
        with pytest.raises(spice.SimError, match="not a whole number"):
            corebench.whole_units(bad, 0.25, "isnk")


def test_spread_cases_take_both_ends_of_the_law_at_a_corner():
    cases = cs.spread_cases("ff_hot_rclow")
    assert len(cases) == 4 and all(c.mirrors for c in cases)
    tails = sorted({c.tail for c in cases})
    flats = sorted({c.flat for c in cases})
    assert len(tails) == 2 and tails[0] < tails[1] and flats == list(cs.FLAT_SPREAD)
    # at tt the two laws meet: one tail end, no case twice
    assert sorted((c.tail, c.flat) for c in cs.spread_cases("tt")) == [(1.0, 0.8), (1.0, 1.25)]


# -- the targets on made-up findings ------------------------------------------------------------------------
class _Cell:
    sizes = {"i0_ua": 1.0, "m_sub": 2}


def _findings(im3=-50.0, three=100e-9, swing=0.05, spread=0.05):
    sweep = pts([swing] * 21, start=0.5e-6)            # 0.50 ... 1.50 uA
    return cs.Findings(
        im3=[{"corner": "tt", "amp_ua": 1.0, "im3_dbc": im3}, {"corner": "ss", "amp_ua": 1.0, "im3_dbc": im3 - 3}],
        offset={"all": {"three_sigma": three}}, hand={},
        swing=[{"corner": "tt", "points": sweep}],
        spread=[{"corner": "tt", "bias": cs.Bias("x", True, 1.0, 1.0), "points": pts([spread] * 21, 0.5e-6)},
                {"corner": "ss", "bias": cs.Bias("y", True, 1.0, 1.0), "points": pts([spread + 0.01] * 21, 0.5e-6)}],
        k=None)


def test_targets_just_inside_and_just_past():
    share = cs.one_core_share()
    ok = cs.verdicts(_findings(im3=-46.1, three=share * 0.999, swing=AIM + 1e-4, spread=AIM + 1e-4), _Cell)
    assert all(v[0] for v in ok.values()), ok
    bad = cs.verdicts(_findings(im3=-45.9, three=share * 1.001, swing=AIM - 1e-4, spread=AIM - 1e-4), _Cell)
    assert not any(v[0] for v in bad.values()), bad


def test_the_worse_corner_decides_either_order():
    f = _findings(im3=-50.0)
    f.im3.reverse()
    f.spread.reverse()
    v = cs.verdicts(f, _Cell)
    assert "at tt" in v["im3"][1] and "(M1, tt, x)" in v["spread"][1]


# -- the tt points on the sized core (ngspice) ---------------------------------------------------------------
@pytest.fixture(scope="module")
def tt_points():
    return cs.run_all(["tt"], jobs=8, full=False)


def test_tt_points_meet_the_core_targets(tt_points):
    from douprim import cells
    v = cs.verdicts(tt_points, cells.load())
    assert all(ok for ok, _ in v.values()), v


def test_tt_im3_is_third_order_below_clipping(tt_points):
    tt = sorted([r for r in tt_points.im3 if r["corner"] == "tt"], key=lambda r: r["amp_ua"])
    assert [r["amp_ua"] for r in tt] == [0.5, 1.0, 2.0]
    assert 1.5 <= cs.im3_slope(tt[:2]) <= 2.5


def test_tt_hand_offset_budget_within_25_percent(tt_points):
    ratio = tt_points.hand["sigma"] / tt_points.offset["all"]["sigma"]
    assert abs(ratio - 1) <= cs.HAND_TOLERANCE, ratio
    # the pair alone carries less than the whole core
    assert tt_points.offset["pair"]["sigma"] < tt_points.offset["all"]["sigma"]


def test_tt_im3_against_the_hand_form(tt_points):
    sim = [r for r in tt_points.im3 if r["corner"] == "tt" and r["amp_ua"] == 1.0][0]["im3_dbc"]
    from douprim import cells
    hand = cs.hand_im3(cells.load(), tt_points.hand)
    assert abs(hand["im3_dbc"] - sim) <= cs.HAND_IM3_DB, (hand, sim)


def test_hand_im3_by_hand():
    # vDS1 = 1 uA / 40 uS = 25 mV; n = 0.5 uA / (10 uS phi_t); D = 10/4; (1/4)(25 mV/(2 n phi_t))^2/D^3
    from douprim import acm
    phi = acm.phi_t(27.0)
    h = cs.hand_im3(_Cell2, {"gm7": 10e-6, "gm_deg": 4e-6, "gds1": 40e-6})
    n = 0.5e-6 / (10e-6 * phi)
    want = 20 * math.log10(0.25 * (0.025 / (2 * n * phi)) ** 2 / 2.5 ** 3)
    assert h["im3_dbc"] == pytest.approx(want) and h["n"] == pytest.approx(n)
    for bad in ({"gm7": 10e-6, "gm_deg": 4e-6}, {"gm7": 10e-6, "gm_deg": 4e-6, "gds1": "x"},
                {"gm7": 10e-6, "gm_deg": 4e-6, "gds1": 0.0}, {"gm7": 3e-6, "gm_deg": 4e-6, "gds1": 40e-6}):
        with pytest.raises(cs.StudyError):
            cs.hand_im3(_Cell2, bad)


class _Cell2:
    sizes = {"itail_ua": 1.0}


@pytest.mark.parametrize("v_in, ok", [(-0.049, True), (-0.051, False), (1.849, True), (1.851, False)])
def test_the_sweep_s_operating_point_just_inside_and_past_the_rails(v_in, ok):
    op = {"iout": 1.25e-6, "v(in)": v_in, "v(vc)": 1.0}
    if ok:
        cs.check_sweep_op(op, 1.8, ["in", "vc"], "t")
    else:
        with pytest.raises(cs.StudyError, match="false operating point"):
            cs.check_sweep_op(op, 1.8, ["in", "vc"], "t")


def test_the_sweep_s_operating_point_missing_a_node_fails():
    with pytest.raises(cs.StudyError, match="printed no v"):
        cs.check_sweep_op({"iout": 1e-6, "v(in)": 0.3}, 1.8, ["in", "vc"], "t")


def test_both_halves_of_a_sweep_read_as_one_table_lowest_first(tmp_path):
    (tmp_path / "sweep_lo.txt").write_text("i-sweep iout\n1.0 1.0\n0.9 0.9\n0.8 0.8\n")
    (tmp_path / "sweep_hi.txt").write_text("i-sweep iout\n1.0 1.0\n1.1 1.1\n")
    assert [r["iout"] for r in cs.read_halves(tmp_path)] == [0.8, 0.9, 1.0, 1.1]
    assert cs.sweep_mid(1.25) == 1.25 and cs.sweep_mid(1.26) == 1.25 and cs.sweep_mid(9.0) == 2.5


def _row(i, v_in, tag=0.0):
    return {"i-sweep": i, "iout": i, "v(in)": v_in, "v(vc)": 1.0, "tag": tag}


@pytest.mark.parametrize("v_in, taken", [(1.849, False), (1.851, True), (-0.049, False), (-0.051, True)])
def test_a_point_past_the_rails_is_taken_from_the_back_sweeps_just_past_them(v_in, taken):
    back = [_row(1.1e-6, 0.3, tag=1.0)]
    got = cs.back_point(_row(1.1e-6, v_in), back, 1.8, ["in", "vc"])
    assert (got["tag"] == 1.0) is taken and bool(got.get("from_back")) is taken


def test_a_back_point_outside_the_rails_or_at_another_current_is_not_taken():
    row = _row(1.1e-6, 3.2)
    assert cs.back_point(row, [_row(1.1e-6, 3.0, tag=1.0)], 1.8, ["in", "vc"]) is row
    assert cs.back_point(row, [_row(1.15e-6, 0.3, tag=1.0)], 1.8, ["in", "vc"]) is row


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_back_point_inside_the_rails_wins_in_either_order(order):
    back = [_row(1.1e-6, 2.5, tag=1.0), _row(1.1e-6, 0.3, tag=2.0)]
    got = cs.back_point(_row(1.1e-6, 3.2), [back[i] for i in order], 1.8, ["in", "vc"])
    assert got["tag"] == 2.0


def test_a_sweep_point_without_its_swept_current_or_a_node_fails():
    row = {"iout": 1.1e-6, "v(in)": 3.2, "v(vc)": 1.0}
    with pytest.raises(cs.StudyError, match="i-sweep"):
        cs.back_point(row, [], 1.8, ["in", "vc"])
    with pytest.raises(cs.StudyError, match="printed no v"):
        cs.back_point({"i-sweep": 1e-6, "iout": 1e-6, "v(in)": 0.3}, [], 1.8, ["in", "vc"])


def test_the_halves_take_a_point_past_the_rails_from_the_back_sweeps(tmp_path):
    (tmp_path / "sweep_lo.txt").write_text("i-sweep iout v(in)\n1.0 1.0 0.3\n0.9 0.9 3.2\n0.8 0.8 0.4\n")
    (tmp_path / "sweep_hi.txt").write_text("i-sweep iout v(in)\n1.0 1.0 0.3\n1.1 1.1 0.2\n")
    (tmp_path / "sweep_lo_back.txt").write_text("i-sweep iout v(in)\n0.8 0.8 0.4\n0.9 0.9 0.35\n1.0 1.0 0.3\n")
    (tmp_path / "sweep_hi_back.txt").write_text("i-sweep iout v(in)\n1.1 1.1 0.2\n1.0 1.0 0.3\n")
    rows = cs.read_halves(tmp_path, 1.8, ["in"])
    assert [r["v(in)"] for r in rows] == [0.4, 0.35, 0.3, 0.2]
    assert [bool(r.get("from_back")) for r in rows] == [False, True, False, False]
    (tmp_path / "sweep_hi_back.txt").unlink()
    with pytest.raises(cs.StudyError, match="no sweep table"):
        cs.read_halves(tmp_path, 1.8, ["in"])
