"""The bias study (douprim.studies.bias_study): its picks and limits on made-up values and traces,
its readers on missing or garbled input, and the tt points of the study on cells/cci_bias.spice
(ngspice: one operating point, one supply sweep, four compliance sweeps)."""
import math

import numpy as np
import pytest

from douprim import acm
from douprim.studies import bias_study as bs

SPEC_HEAD = "row,class,quantity,min,max,unit,conditions\n"


# -- the specification's line regulation ----------------------------------------------------------------
def test_line_limit_of_the_specification_is_2_percent():
    assert bs.line_limit() == pytest.approx(0.02)


def test_line_limit_missing_or_garbled_fails(tmp_path):
    with pytest.raises(bs.StudyError, match="no specification table"):
        bs.line_limit(tmp_path / "missing.csv")
    cases = {
        "no_row.csv": SPEC_HEAD + 'fu,binding,f,28,52,kHz,"x"\n',
        "word.csv": SPEC_HEAD + 'line_reg,stretch,q,,two,%,"x"\n',
        "empty_max.csv": SPEC_HEAD + 'line_reg,stretch,q,,,%,"x"\n',
        "unit.csv": SPEC_HEAD + 'line_reg,stretch,q,,2,ppm,"x"\n',
        "twice.csv": SPEC_HEAD + 'line_reg,stretch,q,,2,%,"x"\nline_reg,stretch,q,,3,%,"x"\n',
        "columns.csv": "row,quantity\nline_reg,q\n",
        "nan.csv": SPEC_HEAD + 'line_reg,stretch,q,,nan,%,"x"\n',
    }
    for name, text in cases.items():
        p = tmp_path / name
        p.write_text(text)
        with pytest.raises(bs.StudyError):
            bs.line_limit(p)


# -- currents against the sizer --------------------------------------------------------------------------
def test_ten_percent_just_inside_and_just_past():
    r = {"a": 1.0999, "b": 0.9001, "c": 1.1001, "d": 0.8999}
    assert bs.near(1.0999, 0.10) and bs.near(0.9001, 0.10)
    assert not bs.near(1.1001, 0.10) and not bs.near(0.8999, 0.10)
    assert {p for p, _ in bs.beyond(r)} == {"c", "d"}


def test_farthest_from_one_either_order():
    assert bs.farthest({"a": 1.05, "b": 0.93}) == ("b", 0.93)
    assert bs.farthest({"b": 0.93, "a": 1.05}) == ("b", 0.93)
    assert bs.farthest({"a": 1.08, "b": 0.95}) == ("a", 1.08)
    assert bs.farthest({"b": 0.95, "a": 1.08}) == ("a", 1.08)
    with pytest.raises(bs.StudyError):
        bs.farthest({})


def test_beyond_lists_the_farthest_first_either_order():
    assert bs.beyond({"a": 1.2, "b": 0.7}) == [("b", 0.7), ("a", 1.2)]
    assert bs.beyond({"b": 0.7, "a": 1.2}) == [("b", 0.7), ("a", 1.2)]


def test_ratios_need_the_same_ports_and_positive_predictions():
    assert bs.ratios({"a": 2e-6}, {"a": 1e-6}) == {"a": pytest.approx(2.0)}
    with pytest.raises(bs.StudyError):
        bs.ratios({"a": 1e-6}, {"a": 1e-6, "b": 1e-6})
    with pytest.raises(bs.StudyError):
        bs.ratios({"a": 1e-6}, {"a": 0.0})
    with pytest.raises(bs.StudyError):
        bs.ratios({"a": float("nan")}, {"a": 1e-6})
    with pytest.raises(bs.StudyError):
        bs.ratios({"a": "x"}, {"a": 1e-6})
    with pytest.raises(bs.StudyError):
        bs.ratios({}, {})


# -- region margins ----------------------------------------------------------------------------------------
def test_least_either_order_and_garbled():
    assert bs.least({"A": 0.05, "B": 0.02}) == ("B", 0.02)
    assert bs.least({"B": 0.02, "A": 0.05}) == ("B", 0.02)
    assert bs.least({"B": 0.02, "A": 0.02}) == ("A", 0.02)      # a tie: the first by name
    with pytest.raises(bs.StudyError):
        bs.least({})
    with pytest.raises(bs.StudyError):
        bs.least({"A": float("nan")})


def test_member_least_takes_the_least_unit_either_order():
    m = bs.member_least({"NISNK1A_0": 0.30, "NISNK1A_12": 0.20, "NS2_0": 0.05})
    assert m == {"NISNK1A": 0.20, "NS2": 0.05}
    m = bs.member_least({"NISNK1A_12": 0.20, "NISNK1A_0": 0.30})
    assert m == {"NISNK1A": 0.20}
    with pytest.raises(bs.StudyError):
        bs.member_least({})
    with pytest.raises(bs.StudyError):
        bs.member_of("NST")
    with pytest.raises(bs.StudyError):
        bs.member_of("NST_x")


def test_the_lesser_opinion_either_way():
    assert bs.lesser(("NS2", 0.056), ("NT1", 0.117)) == ("vdsat", "NS2", 0.056)
    assert bs.lesser(("NS2", 0.117), ("NT1", 0.056)) == ("ACM", "NT1", 0.056)
    with pytest.raises(bs.StudyError):
        bs.lesser(("NS2", float("nan")), ("NT1", 0.1))


def test_thirty_millivolts_just_inside_and_just_past():
    got = bs.under({"A": 0.0301, "B": 0.0299, "C": -0.001})
    assert got == [("C", -0.001), ("B", 0.0299)]
    assert bs.under({"A": 0.0301}) == []


def test_a_false_operating_point_is_refused_by_the_study_s_slack(monkeypatch, tmp_path):
    # _op judges the run by douprim.measure.opcheck.rails at the study's RAIL_SLACK_V (0.1 V)
    for vals, ok in (({"v(xbias.y)": -0.099, "v(xbias.ea)": 0.69}, True),
                     ({"v(xbias.y)": -6470.0, "v(xbias.ea)": 0.69}, False),
                     ({"v(xbias.y)": 1.901}, False)):
        monkeypatch.setattr(bs.biasbench, "run_op", lambda *a, vals=vals, **k: {"values": vals})
        if ok:
            assert bs._op("tt", None, tmp_path, {})["values"] == vals
        else:
            with pytest.raises(bs.StudyError, match="a false operating point"):
                bs._op("tt", None, tmp_path, {})
    monkeypatch.setattr(bs.biasbench, "run_op", lambda *a, **k: {"values": {"v(a)": "garbled"}})
    with pytest.raises(bs.StudyError, match="not a number"):
        bs._op("tt", None, tmp_path, {})


# -- compliance ----------------------------------------------------------------------------------------------
V = np.linspace(0.0, 1.8, 361)


def sink_curve(v, i0=3e-6, knee=0.3, step=0.0, at=0.5):
    """Triode (linear) below the knee, flat above; a relative step of `step` below `at`."""
    i = np.where(v >= knee, i0, i0 * v / knee)
    return np.where(v < at, i * (1 - step), i)


def test_knee_of_a_sink_and_of_a_source():
    k = bs.knee(V, sink_curve(V), 0.8, "sink")
    assert k["bounded"] and k["knee"] == pytest.approx(0.297, abs=1e-6)
    assert k["margin"] == pytest.approx(0.503, abs=1e-6)
    src = np.where(V <= 1.5, 0.5e-6, 0.5e-6 * (1.8 - V) / 0.3)
    k = bs.knee(V, src, 1.0, "source")
    assert k["knee"] == pytest.approx(1.503, abs=1e-6) and k["margin"] == pytest.approx(0.503, abs=1e-6)


def test_knee_just_inside_and_just_past_one_percent():
    inside = bs.knee(V, sink_curve(V, step=0.0099), 0.8, "sink")
    past = bs.knee(V, sink_curve(V, step=0.0101), 0.8, "sink")
    assert inside["knee"] < 0.3
    assert past["knee"] == pytest.approx(0.5, abs=0.005)


def test_knee_does_not_depend_on_the_samples_order():
    i = sink_curve(V)
    assert bs.knee(V[::-1], i[::-1], 0.8, "sink") == bs.knee(V, i, 0.8, "sink")


def test_knee_at_the_sweep_end_is_marked():
    k = bs.knee(V, np.full_like(V, 1e-6), 0.8, "sink")
    assert not k["bounded"] and k["knee"] == 0.0 and k["margin"] == pytest.approx(0.8)


def test_knee_of_a_garbled_sweep_fails():
    i = sink_curve(V)
    with pytest.raises(bs.StudyError):
        bs.knee(V[:-1], i, 0.8, "sink")
    with pytest.raises(bs.StudyError):
        bs.knee(V, np.where(V > 1, np.nan, i), 0.8, "sink")
    with pytest.raises(bs.StudyError):
        bs.knee(V, i, 1.9, "sink")                                  # the core's voltage off the sweep
    with pytest.raises(bs.StudyError):
        bs.knee(V, np.zeros_like(V), 0.8, "sink")                   # no current at the core's voltage
    with pytest.raises(bs.StudyError):
        bs.knee(np.r_[V, 1.8], np.r_[i, i[-1]], 0.8, "sink")        # a repeated sample
    with pytest.raises(bs.StudyError):
        bs.knee(V, i, 0.8, "drain")
    with pytest.raises(bs.StudyError):
        bs.knee([0.8], [1e-6], 0.8, "sink")


def test_knee_reports_the_output_conductance_distance():
    i = 1e-6 * (1 + (V - 0.8) / 10.0)                               # an Early voltage of 10 V at 0.8 V
    k = bs.knee(V, np.where(V < 0.2, i * V / 0.2, i), 0.8, "sink")
    assert k["clm_v"] == pytest.approx(0.1, rel=1e-3)
    assert k["margin"] == pytest.approx(0.1, abs=1e-3)


# -- line regulation --------------------------------------------------------------------------------------------
VDD = np.round(np.arange(1.6, 2.0001, 0.01), 3)


def test_line_deviation_just_inside_and_just_past_two_percent():
    for slope, over in ((0.0199, False), (0.0201, True)):
        i = 1e-6 * (1 + slope * (VDD - 1.8) / 0.2)
        d = bs.line_deviation(VDD, i)
        assert d["dev"] == pytest.approx(slope, rel=1e-6)
        assert bs.over_limit({"p": d}, 0.02) == (["p"] if over else [])


def test_line_deviation_picks_the_larger_end_either_way():
    low = 1e-6 * np.where(VDD < 1.8, 1 - 0.05 * (1.8 - VDD) / 0.2, 1 + 0.01 * (VDD - 1.8) / 0.2)
    d = bs.line_deviation(VDD, low)
    assert d["at"] == pytest.approx(1.6) and d["dev"] == pytest.approx(0.05)
    assert d["span"] == pytest.approx(0.06)
    high = 1e-6 * np.where(VDD < 1.8, 1 - 0.01 * (1.8 - VDD) / 0.2, 1 + 0.05 * (VDD - 1.8) / 0.2)
    d = bs.line_deviation(VDD[::-1], high[::-1])                   # the sweep from the top down
    assert d["at"] == pytest.approx(2.0) and d["dev"] == pytest.approx(0.05)


def test_over_limit_lists_the_worst_first_either_order():
    per = {"a": {"dev": 0.03}, "b": {"dev": 0.05}, "c": {"dev": 0.01}}
    assert bs.over_limit(per, 0.02) == ["b", "a"]
    assert bs.over_limit(dict(reversed(per.items())), 0.02) == ["b", "a"]
    with pytest.raises(bs.StudyError):
        bs.over_limit({}, 0.02)


def test_line_deviation_of_a_garbled_sweep_fails():
    i = np.full_like(VDD, 1e-6)
    with pytest.raises(bs.StudyError):
        bs.line_deviation(VDD[1:], i)
    with pytest.raises(bs.StudyError):
        bs.line_deviation(VDD, np.where(VDD > 1.9, np.inf, i))
    with pytest.raises(bs.StudyError):
        bs.line_deviation(VDD[VDD > 1.85], i[VDD > 1.85])          # 1.8 V not in the sweep
    with pytest.raises(bs.StudyError):
        bs.line_deviation(VDD, -i)


# -- power-up ----------------------------------------------------------------------------------------------------
T = np.linspace(0.0, 100e-6, 10001)


def test_settle_after_the_ramp_and_never():
    x = 1e-6 * (1 - np.exp(-np.maximum(T - 10e-6, 0) / 5e-6))
    st = bs.settle_after(T, x, 1e-6, 10e-6)
    assert st == pytest.approx(-5e-6 * math.log(0.02), abs=2e-8)
    osc = 1e-6 * (1 + 0.5 * np.sin(2 * math.pi * T / 7.5e-6))
    assert bs.settle_after(T, osc, 1e-6, 10e-6) is None
    with pytest.raises(bs.StudyError):
        bs.settle_after(T, x[:-1], 1e-6, 10e-6)


def test_swing_of_an_oscillation_and_of_a_settled_trace():
    osc = 1e-6 * (1 + 0.5 * np.sin(2 * math.pi * T / 7.5e-6))
    s = bs.swing(T, osc, 1e-6, 50e-6)
    assert s["lo"] == pytest.approx(0.5, abs=1e-3) and s["hi"] == pytest.approx(1.5, abs=1e-3)
    assert s["period"] == pytest.approx(7.5e-6, rel=1e-2)
    s = bs.swing(T, np.full_like(T, 1.001e-6), 1e-6, 50e-6)
    assert s["period"] is None and s["lo"] == pytest.approx(1.001)
    alt = 1e-6 * (1 + 0.03 * (-1.0) ** np.arange(len(T)))          # a sign change at every step
    s = bs.swing(T, alt, 1e-6, 50e-6)
    assert s["steps"] == pytest.approx(2.0)
    inside = 1e-6 * (1 + 0.0019 * (-1.0) ** np.arange(len(T)))     # just inside the +-0.2% hysteresis
    past = 1e-6 * (1 + 0.0021 * (-1.0) ** np.arange(len(T)))       # just past it
    assert bs.swing(T, inside, 1e-6, 50e-6)["period"] is None
    assert bs.swing(T, past, 1e-6, 50e-6)["steps"] == pytest.approx(2.0)
    with pytest.raises(bs.StudyError):
        bs.swing(T, osc, 0.0, 50e-6)
    with pytest.raises(bs.StudyError):
        bs.swing(T, osc, 1e-6, 200e-6)


def test_stays_off_just_inside_and_just_past_five_percent():
    for peak, off in ((0.0499, True), (0.0501, False)):
        x = np.where(T > 60e-6, peak * 1e-6, 0.0)
        s = bs.stays_off(T, x, 1e-6, 11e-6)
        assert s["off"] is off and s["peak"] == pytest.approx(peak)
        assert (s["first"] is None) is off
    with pytest.raises(bs.StudyError):
        bs.stays_off(T, np.zeros_like(T), 0.0, 11e-6)
    with pytest.raises(bs.StudyError):
        bs.stays_off(T, np.zeros(5), 1e-6, 11e-6)
    with pytest.raises(bs.StudyError):
        bs.stays_off(T, np.zeros_like(T), 1e-6, 1.0)


def test_opened_netlist_removes_the_start_up_pull_down_only():
    text = ("* cci_bias\n.subckt cci_bias vdd vss\nXNS2_0 su nd vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1\n"
            "* NST: 1 x nfet\nXNST_0 pg1 su vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1\n"
            "XNST2_0 pg2 su vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1\n.ends cci_bias\n")
    out = bs.opened_netlist(text)
    assert "XNST_0" not in out and "XNST2_0" not in out and "XNS2_0 su nd" in out and ".ends cci_bias" in out
    with pytest.raises(bs.StudyError, match="NST2"):
        bs.opened_netlist(text.replace("XNST2_0", "XNSY_0"))
    assert out.startswith("* A study copy")
    with pytest.raises(bs.StudyError):
        bs.opened_netlist(out.replace("XNST", "XNSX"))
    with pytest.raises(bs.StudyError):
        bs.opened_netlist(bs.opened_netlist(text))


# -- by hand -------------------------------------------------------------------------------------------------------
class Kit:
    r_xhigh_0p69_per_um = 3139.02
    r_xhigh_0p69_head = -1.83756


def test_string_and_hand_ptat():
    r = bs.string_r(Kit, 2, 36.13)
    assert r == pytest.approx(2 * (3139.02 * 36.13 - 1.83756))
    assert bs.hand_ptat(8, r, 27.0) == pytest.approx(acm.phi_t(27.0) * math.log(8) / r)
    with pytest.raises(bs.StudyError):
        bs.hand_ptat(1, r, 27.0)
    with pytest.raises(bs.StudyError):
        bs.hand_ptat(8, 0.0, 27.0)

    class Bad:
        r_xhigh_0p69_per_um = float("nan")
        r_xhigh_0p69_head = 0.0
    with pytest.raises(bs.StudyError):
        bs.string_r(Bad, 2, 36.13)


def test_hand_slope_terms():
    t = 27.0 + acm.T0_C
    h = bs.hand_slope(0.0, 27.0, -2.47e-3, 0.70)
    assert h["mix"] == pytest.approx(1 / t + 2.47e-3)
    h = bs.hand_slope(1.0, 27.0, -2.47e-3, 0.70)
    assert h["mix"] == pytest.approx((0.70 - 1.2) / t / 0.70 + 2.47e-3)
    h = bs.hand_slope(0.3, 27.0, -2.47e-3, 0.70)
    assert h["mix"] == pytest.approx(0.7 * h["ptat"] + 0.3 * h["flat"])
    with pytest.raises(bs.StudyError):
        bs.hand_slope(1.2, 27.0, -2.47e-3, 0.70)
    with pytest.raises(bs.StudyError):
        bs.hand_slope(0.3, 27.0, -2.47e-3, 1.25)


def test_within_a_factor_both_orders_and_signs():
    assert bs.within_factor(1.49, 1.0) and bs.within_factor(1.0, 1.49)
    assert not bs.within_factor(1.51, 1.0) and not bs.within_factor(1.0, 1.51)
    assert not bs.within_factor(-1.0, 1.0) and not bs.within_factor(1.0, -1.0)
    assert not bs.within_factor(0.0, 1.0)


def test_fit_slope_recovers_an_exponential_and_refuses_bad_points():
    pts = {t: 1e-6 * math.exp(4e-3 * (t - 27)) for t in range(17, 38)}
    assert bs.fit_slope(pts) == pytest.approx(4e-3, rel=1e-9)
    with pytest.raises(bs.StudyError):
        bs.fit_slope({17.0: 1e-6, 37.0: 1.1e-6})                   # too few
    with pytest.raises(bs.StudyError):
        bs.fit_slope({t: 1e-6 for t in range(28, 38)})              # one side only
    with pytest.raises(bs.StudyError):
        bs.fit_slope({t: (-1e-6 if t == 20 else 1e-6) for t in range(17, 38)})


# -- the tt points (ngspice) ------------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def tt_points(tmp_path_factory):
    return bs.run_all(["tt"], jobs=4, ramps=False, opened=False, scan=False,
                      runs=tmp_path_factory.mktemp("bias_study"))


def test_tt_currents_within_ten_percent_of_the_sizer(tt_points):
    fig = bs.op_figures(tt_points)["tt"]
    assert not fig["beyond"], fig["ratios"]
    assert 0 < fig["own"] < fig["idd"]


def test_tt_no_region_margin_negative(tt_points):
    fig = bs.region_figures(tt_points)["tt"]
    assert fig["least_vdsat"][1] >= 0 and fig["least_acm"][1] >= 0, fig["lesser"]


def test_tt_hand_ptat_within_ten_percent(tt_points):
    h = bs.hand_figures(tt_points)["ptat"]
    assert h["ok"], h["ratio"]


def test_tt_compliance_knees_are_found(tt_points):
    fig = bs.compliance_figures(tt_points)
    assert set(fig) == {("tt", p) for p in bs.COMPLIANCE_PORTS}
    assert all(k["bounded"] and k["margin"] > 0 for k in fig.values())


def test_tt_line_sweep_is_on_the_operating_point(tt_points):
    assert bs.line_figures(tt_points)["tt"]["off_op"] <= bs.LINE_OP_TOL


@pytest.mark.xfail(reason="listed miss todo:spec:line_reg (bias study): at tt the sinks move 5.5% and the tail "
                          "references 3.4% from their 1.8 V values over VDD 1.6-2.0 V (the loads ride on vdd: at "
                          "1.6 V the core's VS leaves the sinks 0.12 V), against the stretch row's 2%", strict=False)
def test_tt_line_regulation_within_the_stretch_row(tt_points):
    fig = bs.line_figures(tt_points)["tt"]
    assert not bs.over_limit(fig["ports"], tt_points.line_limit), fig["worst"]


# -- the study's own bookkeeping -------------------------------------------------------------------------------------
def test_digest_changes_with_the_bytes_and_a_missing_file_fails(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    a.write_text("x")
    b.write_text("y")
    d0 = bs.digest((a, b))
    b.write_text("z")
    assert bs.digest((a, b)) != d0 and len(d0) == 12
    with pytest.raises(bs.StudyError):
        bs.digest((a, tmp_path / "missing"))


def test_a_refused_tt_run_is_never_a_pass():
    f = bs.Findings(["tt"], {"tt": {}}, {}, failed={("op", "tt"): "singular matrix"},
                    asked={"op": [("op", "tt")]})
    v = bs.verdicts(f)
    assert v["tt currents"][0] is False and v["regions"][0] is False and v["hand PTAT"][0] is False
    assert v["every run gave its figure"][0] is False
    assert "singular matrix" in bs.report(f)


def test_a_tail_with_no_ptat_part_reads_no_ptat_swing():
    # the re-sized core's tail is all VEB/R (share 1): the power-up table says so instead of a swing
    assert bs._sw(None) == "no PTAT part (tail share 1)"
    s = bs.swing(np.array([0.0, 1.0, 2.0]), np.array([1.0, 1.0, 1.0]), 1.0, 0.5)
    assert bs._sw(s).startswith("1.000-1.000")
