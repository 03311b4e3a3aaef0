# ---------------------------------------------------------------------------
# test_closedloop.py   phase margin from closed-loop impedance and step
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from douprim import spice
from douprim.measure.closedloop import (END_DB, SETTLE_FRAC, SLOPE_TOL_DB, ClosedLoopError, Implied, agree,
                                        implied_pm_overshoot, implied_pm_peaking, overshoot_from_zeta,
                                        peaking_from_zeta, pm_from_zeta, predict, read_record, step_figures,
                                        z_peaking, zeta_from_overshoot, zeta_from_peaking, zeta_from_pm)

ROOT = Path(__file__).resolve().parent.parent
F0 = 1e6


# -- two-pole relations ----------------------------------------------------------------------
def test_hand_values():
    assert pm_from_zeta(0.42) == pytest.approx(45.0, abs=0.1)
    assert pm_from_zeta(1 / math.sqrt(2)) == pytest.approx(65.53, abs=0.01)
    assert pm_from_zeta(1.0) == pytest.approx(76.35, abs=0.01)
    assert 15.1 < peaking_from_zeta(zeta_from_pm(10)) < 15.4          # 15.17 dB
    assert overshoot_from_zeta(zeta_from_pm(45)) == pytest.approx(0.233, abs=0.001)
    assert peaking_from_zeta(0.7072) == 0.0 and overshoot_from_zeta(1.0) == 0.0


@pytest.mark.parametrize("zeta", [0.02, 0.2, 0.42, 0.6, 0.7, 0.9, 3.0, 300.0])
def test_round_trips(zeta):
    assert zeta_from_pm(pm_from_zeta(zeta)) == pytest.approx(zeta, rel=1e-9)
    if zeta < 1:
        assert zeta_from_overshoot(overshoot_from_zeta(zeta)) == Implied(pytest.approx(zeta, rel=1e-9), False)
    if zeta < 0.7:
        assert zeta_from_peaking(peaking_from_zeta(zeta)) == Implied(pytest.approx(zeta, rel=1e-9), False)


def test_the_prediction_crosses_at_fc_and_names_no_ringing_past_its_zeta():
    p = predict(2e6, 45.0)
    w0, zeta, s = 2 * math.pi * p["f0_hz"], p["zeta"], 2j * math.pi * 2e6
    assert abs(w0 ** 2 / (s * (s + 2 * zeta * w0))) == pytest.approx(1.0, rel=1e-12)
    assert p["fd_hz"] == pytest.approx(p["f0_hz"] * math.sqrt(1 - zeta ** 2))
    assert predict(2e6, 70.0)["f_peak_hz"] is None and predict(2e6, 70.0)["fd_hz"] > 0
    assert predict(2e6, 80.0)["fd_hz"] is None


def test_a_zero_figure_is_a_bound_and_a_floor_moves_it():
    assert implied_pm_peaking(0.0) == Implied(pytest.approx(65.53, abs=0.01), True)
    assert implied_pm_overshoot(0.0) == Implied(pytest.approx(76.35, abs=0.01), True)
    at_floor = pm_from_zeta(zeta_from_overshoot(0.01).value)
    assert implied_pm_overshoot(0.0099, floor=0.01) == Implied(at_floor, True)
    assert implied_pm_overshoot(0.0101, floor=0.01) == Implied(pytest.approx(at_floor, abs=0.1), False)
    assert implied_pm_peaking(0.049, floor_db=0.05).at_least
    assert not implied_pm_peaking(0.051, floor_db=0.05).at_least


def test_agree_takes_a_bound_as_at_least():
    assert agree(47.9, Implied(45.0, False), 3.0) and agree(42.1, Implied(45.0, False), 3.0)
    assert not agree(48.1, Implied(45.0, False), 3.0) and not agree(41.9, Implied(45.0, False), 3.0)
    assert agree(62.6, Implied(65.5, True), 3.0) and agree(89.0, Implied(65.5, True), 3.0)
    assert not agree(62.4, Implied(65.5, True), 3.0)


@pytest.mark.parametrize("call", [
    lambda: zeta_from_pm(0.0), lambda: zeta_from_pm(90.0), lambda: zeta_from_pm(float("nan")),
    lambda: pm_from_zeta(0.0), lambda: pm_from_zeta("x"), lambda: zeta_from_overshoot(1.0),
    lambda: zeta_from_overshoot(-0.01), lambda: zeta_from_peaking(-0.1), lambda: implied_pm_peaking(None),
    lambda: implied_pm_overshoot(0.1, floor=1.0), lambda: predict(0.0, 45.0), lambda: agree(45.0, 45.0, 3.0),
    lambda: agree(45.0, Implied(45.0, False), -1.0), lambda: agree(45.0, (float("inf"), False), 3.0),
])
def test_figures_outside_the_relations_fail(call):
    with pytest.raises(ClosedLoopError):
        call()


# -- synthetic second-order records ----------------------------------------------------------
FREQ = np.logspace(1, 8, 7 * 100 + 1)


def impedance(pm_deg, f=FREQ, p1=F0 / 1e4):
    """(R/T0)(1 + s/p1)/D(s) with R/T0 = 1 ohm and D of the pm's zeta at F0."""
    x, zeta = f / F0, zeta_from_pm(pm_deg)
    return (1 + 1j * f / p1) / (1 - x ** 2 + 2j * zeta * x)


def step(pm_deg, amplitude=1.0, t_end=40 / F0, points_per_cycle=200):
    """(t, x, t_step): the unit step response of the pm's closed loop at F0, from 0.5."""
    t = np.arange(0.0, t_end, 1 / (points_per_cycle * F0))
    t_step, zeta, w0 = 2 / F0, zeta_from_pm(pm_deg), 2 * math.pi * F0
    tau = np.clip(t - t_step, 0.0, None)
    if zeta < 1:
        y = 1 - np.exp(-zeta * w0 * tau) / math.sqrt(1 - zeta ** 2) * np.sin(w0 * math.sqrt(1 - zeta ** 2) * tau
                                                                          + math.acos(zeta))
    else:
        a, b = w0 * (zeta - math.sqrt(zeta ** 2 - 1)), w0 * (zeta + math.sqrt(zeta ** 2 - 1))
        y = 1 - (b * np.exp(-a * tau) - a * np.exp(-b * tau)) / (b - a)
    return t, 0.5 + amplitude * y, t_step


@pytest.mark.parametrize("pm", [10.0, 45.0, 60.0])
def test_impedance_peaking_gives_the_margin_back(pm):
    got = z_peaking(FREQ, impedance(pm), F0 / 100)
    assert implied_pm_peaking(got["peaking_db"]) == Implied(pytest.approx(pm, abs=0.5), False)
    assert got["f_peak_hz"] == pytest.approx(predict(1.0, pm)["f_peak_hz"] / predict(1.0, pm)["f0_hz"] * F0,
                                             rel=0.02)
    assert got["l_h"] == pytest.approx(1 / (2 * math.pi * F0 / 1e4), rel=1e-3)


@pytest.mark.parametrize("pm, excursions", [(10.0, 10), (45.0, 2), (60.0, 1)])
@pytest.mark.parametrize("amplitude", [1e-3, -0.2])
def test_step_overshoot_and_ringing_give_the_margin_back(pm, excursions, amplitude):
    t, x, t_step = step(pm, amplitude)
    got = step_figures(t, x, t_step)
    assert got["step"] == pytest.approx(amplitude, rel=1e-6)
    assert implied_pm_overshoot(got["overshoot"], got["spread"]) == Implied(pytest.approx(pm, abs=0.5), False)
    assert got["ring_hz"] == pytest.approx(predict(1.0, pm)["fd_hz"] / predict(1.0, pm)["f0_hz"] * F0, rel=0.01)
    assert got["excursions"] == excursions


def test_no_peaking_and_no_overshoot_are_bounds_that_agree_with_a_larger_margin():
    z = z_peaking(FREQ, impedance(75.0), F0 / 100)
    assert z["peaking_db"] == 0.0 and z["f_peak_hz"] == F0 / 100
    assert agree(75.0, implied_pm_peaking(z["peaking_db"]), 0.0)
    s = step_figures(*step(80.0))
    assert s["overshoot"] <= s["spread"] and s["excursions"] == 0 and s["ring_hz"] is None
    bound = implied_pm_overshoot(s["overshoot"], s["spread"])
    assert bound.at_least and agree(80.0, bound, 0.0)


# -- the impedance's limits ------------------------------------------------------------------
@pytest.mark.parametrize("excess, passes", [(SLOPE_TOL_DB - 0.01, True), (SLOPE_TOL_DB + 0.01, False),
                                            (-SLOPE_TOL_DB + 0.01, True), (-SLOPE_TOL_DB - 0.01, False)])
def test_the_slope_at_f_ref_just_inside_and_outside(excess, passes):
    z = impedance(45.0, p1=1e-3) * (FREQ / 100) ** (excess / 20)       # 20 + excess dB/decade at 100 Hz
    if passes:
        assert z_peaking(FREQ, z, 100.0)["slope_db_dec"] == pytest.approx(20 + excess, abs=1e-4)
    else:
        with pytest.raises(ClosedLoopError, match="not on the inductive part"):
            z_peaking(FREQ, z, 100.0)


@pytest.mark.parametrize("end_db, passes", [(END_DB - 0.1, True), (END_DB + 0.1, False)])
def test_the_record_s_end_just_past_the_roll_off_limit(end_db, passes):
    z = impedance(45.0)
    got = z_peaking(FREQ, z, F0 / 100)
    ratio = np.abs(z) / (2 * math.pi * FREQ * got["l_h"])
    last = np.nonzero((FREQ > F0) & (ratio < 10 ** (END_DB / 20)))[0][0]
    f, z = FREQ[:last + 1], z[:last + 1].copy()
    z[-1] = 2 * math.pi * f[-1] * got["l_h"] * 10 ** (end_db / 20)
    if passes:
        assert z_peaking(f, z, F0 / 100)["end_db"] == pytest.approx(end_db)
    else:
        with pytest.raises(ClosedLoopError, match="extend the sweep"):
            z_peaking(f, z, F0 / 100)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_the_larger_of_two_bumps_is_the_peak_in_either_order(first, second):
    def bump(fc):
        return np.exp(-np.log10(FREQ / fc) ** 2 / 0.01)
    z = 1j * FREQ * (1 + first * bump(1e3) + second * bump(1e4)) / (1 + (FREQ / 1e6) ** 2)
    got = z_peaking(FREQ, z, 100.0)
    assert got["peaking_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)
    assert got["f_peak_hz"] == pytest.approx(1e3 if first > second else 1e4)


@pytest.mark.parametrize("f, z, f_ref, message", [
    ([10.0, 100.0], [1.0, 0.01], 30.0, "at least 3"),
    ([10.0, 100.0, 1e3], [1.0, 10.0], 30.0, "one length"),
    ([10.0, 1e3, 100.0], [1.0, 0.01, 10.0], 30.0, "rising"),
    ([10.0, 100.0, 100.0], [1.0, 10.0, 0.01], 30.0, "rising"),
    ([0.0, 100.0, 1e3], [1.0, 10.0, 0.01], 30.0, "rising"),
    ([10.0, 100.0, 1e3], [1.0, np.nan, 0.01], 30.0, "not finite"),
    ([10.0, 100.0, 1e3], [1.0, 0.0, 0.01], 30.0, "is 0 at 100 Hz"),
    ([10.0, 100.0, 1e3], [1.0, 10.0, 0.01], 10.0, "not inside"),
    ([10.0, 100.0, 1e3], [1.0, 10.0, 0.01], 2e3, "not inside"),
    ([10.0, 100.0, 1e3], [1.0, 10.0, 0.01], "x", "not a number"),
])
def test_garbled_impedance_records_fail(f, z, f_ref, message):
    with pytest.raises(ClosedLoopError, match=message):
        z_peaking(f, z, f_ref)


def test_three_points_are_enough():
    got = z_peaking([10.0, 100.0, 1e3], [1.0, 10.0, 0.01], 30.0)
    assert got["slope_db_dec"] == pytest.approx(20.0) and got["peaking_db"] == 0.0


# -- the step's limits -----------------------------------------------------------------------
T64 = np.arange(-64, 641) / 64.0          # binary fractions: the tail starts at 9.0 s exactly


def settled_ramp(spread):
    """0 before the step at 0 s, 1 after, then a ramp over the last tenth whose max - min is
    `spread` of the step (final = 1 + d/2, the ramp's mean)."""
    d = spread / (1 - spread / 2)
    return np.where(T64 <= 0, 0.0, 1.0 + d * np.clip(T64 - 9.0, 0.0, None))


@pytest.mark.parametrize("spread, passes", [(SETTLE_FRAC * 0.99, True), (SETTLE_FRAC * 1.01, False)])
def test_settling_just_inside_and_outside(spread, passes):
    if passes:
        assert step_figures(T64, settled_ramp(spread), 0.0)["spread"] == pytest.approx(spread, rel=1e-9)
    else:
        with pytest.raises(ClosedLoopError, match="not settled"):
            step_figures(T64, settled_ramp(spread), 0.0)


def lobes(first, second, middle=-0.1, last=-0.01, t=np.arange(-1000, 20001) / 1000.0):
    """0 until the step at 0 s, a ramp to 1 over 1 s, then lobes of `first`, `middle`, `second`
    and `last` of 1 s each, then 1 (the last lobe ends at 1 without crossing it)."""
    e = np.clip(t, 0.0, 1.0) - 1.0
    for start, size in ((1, first), (2, middle), (3, second), (4, last)):
        inside = (t > start) & (t < start + 1)
        e[inside] = size * np.sin(math.pi * (t[inside] - start))
    return t, 1 + e


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_the_larger_overshoot_is_picked_in_either_order(first, second):
    got = step_figures(*lobes(first, second), 0.0)
    assert got["overshoot"] == pytest.approx(0.3, rel=1e-6)
    assert got["t_peak_s"] == pytest.approx(1.5 if first > second else 3.5)
    assert got["excursions"] == 3 and got["ring_hz"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("middle, excursions", [(-0.049, 1), (-0.051, 3)])
def test_an_excursion_just_below_and_above_5_percent(middle, excursions):
    assert step_figures(*lobes(0.3, 0.2, middle), 0.0)["excursions"] == excursions


def test_a_lobe_the_record_ends_in_is_not_counted():
    got = step_figures(*lobes(0.3, 0.03, last=-0.2), 0.0)
    assert got["excursions"] == 2 and got["ring_hz"] == pytest.approx(0.5, rel=1e-3)


def test_a_slow_tail_after_the_ringing_is_no_excursion():
    t, x = lobes(0.3, 0.0, -0.02)
    x = np.where(t > 3, 1 + 0.3 * (1 - np.exp(-40 * (t - 3))) * np.exp(-2 * (t - 3)), x)
    got = step_figures(t, x, 0.0)
    assert got["excursions"] == 1 and got["ring_hz"] == pytest.approx(0.5, rel=1e-3)
    assert got["overshoot"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("case, message", [
    ("flat", "no step"), ("below 1e-9", "no step"), ("time back", "rise at every sample"),
    ("time equal", "rise at every sample"), ("nan", "not finite"), ("lengths", "one length"),
    ("29 after", "29 points after"), ("t_step first", "not inside"), ("t_step last", "not inside"),
    ("sparse tail", "2 points in the record's last tenth"), ("t_step text", "not a number"),
])
def test_garbled_step_records_fail(case, message):
    t, x = T64.copy(), np.where(T64 <= 0, 1.0, 2.0)
    t_step = 0.0
    if case == "flat":
        x = np.ones(len(t))
    elif case == "below 1e-9":
        x = np.where(T64 <= 0, 1.0, 1.0 + 0.9e-9)
    elif case == "time back":
        t[100], t[101] = t[101], t[100]
    elif case == "time equal":
        t[101] = t[100]
    elif case == "nan":
        x[300] = np.nan
    elif case == "lengths":
        x = x[:-1]
    elif case == "29 after":
        t, x = t[:64 + 30], x[:64 + 30]
    elif case in ("t_step first", "t_step last"):
        t_step = t[0] if case == "t_step first" else t[-1]
    elif case == "sparse tail":
        t, x = np.concatenate((t[t < 8.0], [9.5, 10.0])), np.concatenate((x[t < 8.0], [2.0, 2.0]))
    elif case == "t_step text":
        t_step = "x"
    with pytest.raises(ClosedLoopError, match=message):
        step_figures(t, x, t_step)


def test_thirty_points_after_the_step_and_a_step_just_above_1e_9_pass():
    assert step_figures(T64[:64 + 31], np.where(T64 <= 0, 1.0, 2.0)[:64 + 31], 0.0)["step"] == 1.0
    assert step_figures(T64, np.where(T64 <= 0, 1.0, 1.0 + 1.1e-9), 0.0)["step"] == pytest.approx(1.1e-9, rel=1e-6)


# -- records and the command line ------------------------------------------------------------
def write_wrdata(path: Path, scale: str, name: str, s, values):
    """As ngspice 45's wrdata writes with wr_vecnames and wr_singlescale: a complex vector as
    two columns of the same name (re, im)."""
    pairs = np.iscomplexobj(values)
    head = [scale, name, name] if pairs else [scale, name]
    cols = [s, values.real, values.imag] if pairs else [s, values]
    rows = [" " + "".join(f"{c[k]: .8e} " for c in cols) for k in range(len(s))]
    path.write_text(" " + "".join(f"{h:<16}" for h in head) + "\n" + "\n".join(rows) + "\n")


def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "douprim.measure.closedloop", *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=60)


def test_command_line_prints_the_figures_and_the_implied_margin(tmp_path):
    write_wrdata(tmp_path / "z.txt", "frequency", "v(a)", FREQ, impedance(45.0))
    t, x, t_step = step(45.0)
    write_wrdata(tmp_path / "s.txt", "time", "v(g)", t, x)
    p = run_cli("impedance", tmp_path / "z.txt", "--f-ref", F0 / 100)
    assert p.returncode == 0, p.stderr
    got = spice.values(p.stdout)
    assert list(got)[:2] == ["peaking_db", "f_peak_hz"]
    assert got["pm_deg"] == pytest.approx(45.0, abs=0.5) and got["pm_at_least"] == 0
    p = run_cli("step", tmp_path / "s.txt", "--t-step", t_step, "--vector", "V(G)")
    assert p.returncode == 0, p.stderr
    got = spice.values(p.stdout)
    assert got["pm_deg"] == pytest.approx(45.0, abs=0.5) and got["excursions"] == 2


@pytest.mark.parametrize("which", ["missing", "time record as AC", "no vector", "short row", "bad f_ref",
                                   "no option"])
def test_command_line_fails_without_a_figure(tmp_path, which):
    write_wrdata(tmp_path / "z.txt", "frequency", "v(a)", FREQ, impedance(45.0))
    write_wrdata(tmp_path / "s.txt", "time", "v(g)", *step(45.0)[:2])
    if which == "short row":
        lines = (tmp_path / "z.txt").read_text().splitlines()
        lines[5] = " ".join(lines[5].split()[:-1])
        (tmp_path / "z.txt").write_text("\n".join(lines) + "\n")
    args = {"missing": ("impedance", tmp_path / "none.txt", "--f-ref", 1e4),
            "time record as AC": ("impedance", tmp_path / "s.txt", "--f-ref", 1e4),
            "no vector": ("step", tmp_path / "s.txt", "--t-step", 2e-6, "--vector", "v(x)"),
            "short row": ("impedance", tmp_path / "z.txt", "--f-ref", 1e4),
            "bad f_ref": ("impedance", tmp_path / "z.txt", "--f-ref", 1e9),
            "no option": ("step", tmp_path / "s.txt")}[which]
    p = run_cli(*args)
    assert p.returncode == 1
    assert "pm_deg" not in p.stdout and "douprim.measure.closedloop:" in p.stderr


def test_read_record_checks_the_columns(tmp_path):
    path = tmp_path / "z.txt"
    path.write_text(" frequency v(a) v(b)\n 1 2 3\n 2 3 4\n")
    with pytest.raises(ClosedLoopError, match="re and im pairs"):
        read_record(path, "frequency")
    path.write_text(" time v(a) v(b)\n 1 2 3\n 2 3 4\n")
    with pytest.raises(ClosedLoopError, match="2 vectors"):
        read_record(path, "time")
    assert list(read_record(path, "time", "v(b)")[1]) == [3.0, 4.0]
    path.write_text(" time v(a)\n 1 2\n")
    with pytest.raises(ClosedLoopError, match="1 rows"):
        read_record(path, "time")
    with pytest.raises(ClosedLoopError, match="neither"):
        read_record(path, "freq")


# -- a linear loop on ngspice ----------------------------------------------------------------
# node a (the low-impedance node) Ra || Ca, node g (the gate) Rg || Cg; G1 puts g v(a) into g,
# G2 draws g v(g) out of a: T = g^2 Ra Rg / ((1 + s Ra Ca)(1 + s Rg Cg)), 60 dB, about 45 deg
RA, CA, RG, CG, GM = 1e3, 1e-12, 100e3, 7.07e-12, 3.16227766e-3
T_STEP = 2e-9


def loop_deck() -> str:
    return f"""* linear two-pole loop, closed-loop impedance and step (tests/test_closedloop.py)
* Ideal elements, all of this bench: Ra Ca Rg Cg, the VCCSs G1 G2, the sources Iz Istep
Ra a 0 {RA:g}
Ca a 0 {CA:g}
G1 0 g a 0 {GM:.9g}
Rg g 0 {RG:g}
Cg g 0 {CG:g}
G2 a 0 g 0 {GM:.9g}
Iz 0 a DC 0 AC 1
Istep 0 a PWL(0 0 {T_STEP:g} 0 {T_STEP + 10e-12:g} 1u)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 50 1k 10g
wrdata z.txt v(a)
tran 5p 60n 0 5p
wrdata step.txt v(g)
.endc
.end
"""


def hand_loop():
    """fc by bisection of |T| = 1 in log f, pm = 180 + arg T(fc)."""
    def t(f):
        s = 2j * math.pi * f
        return GM ** 2 * RA * RG / ((1 + s * RA * CA) * (1 + s * RG * CG))
    lo, hi = math.log(1e5), math.log(1e10)
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if abs(t(math.exp(mid))) > 1 else (lo, mid)
    fc = math.exp(0.5 * (lo + hi))
    return fc, 180 + math.degrees(np.angle(t(fc)))


def test_a_linear_loop_s_impedance_and_step_give_its_hand_margin(tmp_path):
    fc, pm = hand_loop()
    assert 150e6 < fc < 170e6 and 40 < pm < 50                  # 159 MHz, 45.1 deg
    spice.run(loop_deck(), tmp_path)
    z = z_peaking(*read_record(tmp_path / "z.txt", "frequency"), 10e6)
    from_z = implied_pm_peaking(z["peaking_db"])
    s = step_figures(*read_record(tmp_path / "step.txt", "time"), T_STEP)
    from_step = implied_pm_overshoot(s["overshoot"], s["spread"])
    assert from_z == Implied(pytest.approx(pm, abs=3.0), False) and agree(pm, from_z, 3.0)
    assert from_step == Implied(pytest.approx(pm, abs=3.0), False) and agree(pm, from_step, 3.0)
    assert s["ring_hz"] == pytest.approx(predict(fc, pm)["fd_hz"], rel=0.02)
    assert z["f_peak_hz"] == pytest.approx(predict(fc, pm)["f_peak_hz"], rel=0.05)
