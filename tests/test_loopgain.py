# ---------------------------------------------------------------------------
# test_loopgain.py   the loop-gain probe, its margins and records
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from douprim import spice
from douprim.measure.loopgain import (LoopGainError, Run, control_lines, least, loop_gain, margins,
                                      probe_lines, read_runs, report_lines, single_injection)

ROOT = Path(__file__).resolve().parent.parent

# the linear loop: node 1 R1 || C1; node 2 split at the break into a driver side R2a || C2a (G1's
# output) and a load side R2b || C2b (G2's input); G1 puts g1 v1 into node 2, G2 draws g2 v2 out of
# node 1: T = g1 g2 R1 R2 / ((1 + s R1 C1)(1 + s R2 C2)), R2 = R2a || R2b, C2 = C2a + C2b
R1, C1, G1, G2 = 10e3, 500e-12, 1e-3, 1e-3
R2A, C2A, R2B, C2B = 20e3, 3e-12, 20e3, 2e-12


def linear_deck(g2=G2, reverse=False, sweep="dec 20 100 10meg"):
    drv, load = ("n2_load", "n2_drv") if reverse else ("n2_drv", "n2_load")
    return f"""* linear two-pole loop, broken at node 2 (tests/test_loopgain.py)
* Ideal elements, all of this bench: R1 C1 R2a C2a R2b C2b, the VCCSs G1 G2, the probe Vlb_n2 Ilb_n2
R1 n1 0 {R1:g}
C1 n1 0 {C1:g}
G1 0 n2_drv n1 0 {G1:g}
R2a n2_drv 0 {R2A:g}
C2a n2_drv 0 {C2A:g}
R2b n2_load 0 {R2B:g}
C2b n2_load 0 {C2B:g}
G2 n1 0 n2_load 0 {g2:g}
{probe_lines("n2", drv, load)}.control
set num_threads=1
{control_lines("n2", "lg_v.txt", "lg_i.txt", sweep, n_drv=drv, n_load=load)}.endc
.end
"""


def run_linear(folder: Path, **kw):
    spice.run(linear_deck(**kw), folder)
    return read_runs(folder / "lg_v.txt", folder / "lg_i.txt")


def hand_t(f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    r2, c2 = 1 / (1 / R2A + 1 / R2B), C2A + C2B
    return G1 * G2 * R1 * r2 / ((1 + s * R1 * C1) * (1 + s * r2 * c2))


def hand_margins():
    """|T| = 1 by bisection in log f (|T| falls monotonically), PM = 180 - both poles' phases."""
    lo, hi = math.log(1e5), math.log(1e8)
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if abs(hand_t(math.exp(mid))) > 1 else (lo, mid)
    fc = math.exp(0.5 * (lo + hi))
    w, r2 = 2 * math.pi * fc, 1 / (1 / R2A + 1 / R2B)
    pm = 180 - math.degrees(math.atan(w * R1 * C1) + math.atan(w * r2 * (C2A + C2B)))
    return fc, pm


def test_hand_values_are_a_crossover_of_a_few_mhz_and_a_moderate_margin():
    fc, pm = hand_margins()
    assert 1e6 < fc < 5e6 and 20 < pm < 70           # 2.51 MHz, 52.4 deg
    assert abs(hand_t(fc)) == pytest.approx(1, abs=1e-9)


def test_double_injection_matches_the_hand_loop_and_voltage_injection_alone_does_not(tmp_path):
    f, run_v, run_i = run_linear(tmp_path)
    t = loop_gain(f, run_v, run_i)
    assert np.allclose(t, hand_t(f), rtol=1e-5, atol=0)
    fc, pm = hand_margins()
    m = margins(f, t)
    assert m["fc_hz"] == pytest.approx(fc, rel=0.01)
    assert m["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert m["t0_db"] == pytest.approx(40.0, abs=0.01)
    # the load side's 1/R2b + s C2b is not small against the driver side's: Tv = (gm + YL)/YD
    tv, ti = single_injection(run_v, run_i)
    mv = margins(f, tv)
    assert mv["t0_db"] == pytest.approx(20 * math.log10(201), abs=0.01)
    assert abs(mv["fc_hz"] / fc - 1) > 0.2 and mv["pm_deg"] - pm > 20     # 3.2 MHz, 80 deg
    assert not np.allclose(ti, hand_t(f), rtol=0.1)


def test_two_probes_in_one_deck_each_give_the_loop_s_gain(tmp_path):
    # a second break at node 1 (R1 || C1 and G2's output on its driver side, G1's ideal input on
    # its load side, so i(Vlb_n1) = 0 in its current run and T = Tv there): run after the first,
    # it must see probe n2 back at AC 0 and give the same T
    deck = (linear_deck().replace("the probe Vlb_n2 Ilb_n2", "the probes Vlb_n2 Ilb_n2 Vlb_n1 Ilb_n1")
            .replace("R1 n1 0", "R1 n1_drv 0").replace("C1 n1 0", "C1 n1_drv 0")
            .replace("G1 0 n2_drv n1 0", "G1 0 n2_drv n1_load 0").replace("G2 n1 0", "G2 n1_drv 0")
            .replace(".control\n", probe_lines("n1", "n1_drv", "n1_load") + ".control\n")
            .replace(".endc\n", control_lines("n1", "n1_v.txt", "n1_i.txt") + ".endc\n"))
    assert sum(line.startswith("Vlb_") for line in deck.splitlines()) == 2
    assert not any(" n1 " in line + " " for line in deck.splitlines() if not line.startswith("*"))
    spice.run(deck, tmp_path)
    for name in ("lg", "n1"):
        f, run_v, run_i = read_runs(tmp_path / f"{name}_v.txt", tmp_path / f"{name}_i.txt")
        assert np.allclose(loop_gain(f, run_v, run_i), hand_t(f), rtol=1e-5, atol=0), name


def test_the_probe_reversed_gives_minus_t_over_1_plus_2t_and_margins_refuse_it(tmp_path):
    f, run_v, run_i = run_linear(tmp_path, reverse=True)
    t_rev = loop_gain(f, run_v, run_i)
    t = hand_t(f)
    assert np.allclose(t_rev, -t / (1 + 2 * t), rtol=1e-5, atol=0)
    with pytest.raises(LoopGainError, match="wrong way round"):
        margins(f, t_rev)


def test_a_positive_feedback_copy_fails(tmp_path):
    f, run_v, run_i = run_linear(tmp_path, g2=-G2)
    t = loop_gain(f, run_v, run_i)
    assert np.allclose(t, -hand_t(f), rtol=1e-5, atol=0)
    with pytest.raises(LoopGainError, match="positive feedback"):
        margins(f, t)


def test_control_lines_leave_both_sources_at_zero_and_check_their_words():
    text = control_lines("ib1b", "v.txt", "i.txt")
    assert "wrdata v.txt v(ib1b_load) v(ib1b_drv) i(vlb_ib1b)" in text
    assert text.strip().splitlines()[-1] == "alter @ilb_ib1b[acmag]=0"
    assert text.count("ac dec 20 100 10meg") == 2
    for bad in ({"name": "a b"}, {"file_v": "i.txt"}, {"sweep": "dec 20 100"}, {"n_drv": "x y"}):
        args = {"name": "ib1b", "file_v": "v.txt", "file_i": "i.txt", **bad}
        with pytest.raises(LoopGainError):
            control_lines(**args)
    with pytest.raises(LoopGainError, match="same node"):
        probe_lines("n", "x", "X")


# -- margins on synthetic loops --------------------------------------------------------------
F = np.logspace(2, 9, 7 * 50 + 1)


def poles(a, *ps):
    t = a * np.ones(len(F), dtype=complex)
    for p in ps:
        t = t / (1 + 1j * F / p)
    return t


def test_one_pole_margins_match_the_hand_values():
    m = margins(F, poles(100, 1e4))          # fc = p sqrt(A^2 - 1), PM = 180 - atan(sqrt(A^2 - 1))
    assert m["fc_hz"] == pytest.approx(1e4 * math.sqrt(100 ** 2 - 1), rel=1e-3)
    assert m["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(9999))), abs=0.05)
    assert m["t0_db"] == pytest.approx(40.0, abs=1e-3)


def test_the_phase_is_unwrapped_past_minus_180():
    x = math.sqrt(100 ** (2 / 3) - 1)        # three equal poles: (1 + x^2)^(3/2) = 100
    m = margins(F, poles(100, 1e5, 1e5, 1e5))
    assert m["fc_hz"] == pytest.approx(1e5 * x, rel=1e-3)
    assert m["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)   # -52.7 deg
    assert m["pm_deg"] < 0


@pytest.mark.parametrize("a, message", [(0.999, "never reaches 1"), (1.001, None)])
def test_a_gain_just_below_1_everywhere_has_no_crossover(a, message):
    if message is None:
        assert margins(F, poles(a, 1e4))["fc_hz"] < 1e3
    else:
        with pytest.raises(LoopGainError, match=message):
            margins(F, poles(a, 1e4))


def test_a_loop_starting_below_1_fails():
    s = 1j * F
    t = 10 * (s / 1e4) / (1 + s / 1e4) / (1 + s / 1e7)        # 0.1 at 100 Hz, 10 in the band
    with pytest.raises(LoopGainError, match="below 1 at the first point"):
        margins(F, t)


@pytest.mark.parametrize("phase0, passes", [(89.5, True), (90.5, False), (-89.5, True), (-90.5, False),
                                            (180.0, False)])
def test_the_direction_guard_just_past_90_degrees(phase0, passes):
    t = poles(100, 1e4)
    t = t * np.exp(1j * (math.radians(phase0) - np.angle(t[0])))     # phase0 at the first point
    if passes:
        assert margins(F, t)["fc_hz"] == pytest.approx(1e4 * math.sqrt(9999), rel=1e-3)
    else:
        with pytest.raises(LoopGainError, match="wrong way round .* positive feedback"):
            margins(F, t)


def test_a_sweep_ending_before_the_crossover_fails():
    with pytest.raises(LoopGainError, match="extend the sweep"):
        margins(F, poles(1e6, 1e4))          # crosses at 10 GHz, past the sweep's 1 GHz


@pytest.mark.parametrize("f, t", [([1e3], [10]), ([1e3, 1e3], [10, 0.1]), ([1e3, 1e2], [10, 0.1]),
                                  ([0, 1e3], [10, 0.1]), ([1e2, 1e3], [10, np.nan]),
                                  ([1e2, 1e3], [10])])
def test_unfit_arrays_fail(f, t):
    with pytest.raises(LoopGainError):
        margins(f, t)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_picks_the_smaller_phase_margin_in_either_order(order):
    loops = [margins(F, poles(100, 1e4, 3e5)), margins(F, poles(100, 1e4, 3e6))]
    assert loops[0]["pm_deg"] < loops[1]["pm_deg"] - 10
    assert least([loops[k] for k in order]) is loops[0]


@pytest.mark.parametrize("items", [[], [{"fc_hz": 1.0}], [{"pm_deg": float("nan")}], [{"pm_deg": "x"}]])
def test_least_fails_on_nothing_or_a_garbled_item(items):
    with pytest.raises(LoopGainError):
        least(items)


# -- the gain margin -------------------------------------------------------------------------
def phase_crossover(t0, ps):
    """(gm_db, f at -180 deg) of t0 / prod(1 + j f / p) by bisection in log f (the phase falls
    monotonically)."""
    lo, hi = math.log(min(ps)), math.log(1e3 * max(ps))
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        lag = sum(math.atan(math.exp(mid) / p) for p in ps)
        lo, hi = (mid, hi) if lag < math.pi else (lo, mid)
    fx = math.exp(0.5 * (lo + hi))
    mag = t0 / math.prod(math.hypot(1, fx / p) for p in ps)
    return -20 * math.log10(mag), fx


def test_hand_three_pole_loops_give_the_gain_margin():
    # three equal poles: 60 deg each at sqrt(3) p, where |T| = t0 / 8 (6.02 dB for t0 = 4)
    for sweep in (F, np.logspace(2, 9, 7 * 20 + 1)):          # 50 and 20 points a decade
        t = 4 * np.ones(len(sweep), dtype=complex) / (1 + 1j * sweep / 1e5) ** 3
        m = margins(sweep, t)
        assert m["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
        assert m["gm_hz"] == pytest.approx(math.sqrt(3) * 1e5, rel=0.01)
        assert m["gm_floor_db"] is None and m["gm_hz"] > m["fc_hz"]
    gm, fx = phase_crossover(100, (1e4, 1e6, 1e7))
    assert 15 < gm < 30 and 1e6 < fx < 1e7                       # 20.9 dB at 3.18 MHz
    m = margins(F, poles(100, 1e4, 1e6, 1e7))
    assert m["gm_db"] == pytest.approx(gm, abs=0.05)
    assert m["gm_hz"] == pytest.approx(fx, rel=0.01)


def test_a_two_pole_loop_has_no_phase_crossover_and_gives_its_floor():
    t = poles(100, 1e4, 1e6)
    m = margins(F, t)
    assert m["gm_db"] == math.inf and m["gm_hz"] is None
    assert m["gm_floor_db"] == pytest.approx(-20 * math.log10(abs(t[-1])), abs=1e-9)
    assert m["gm_floor_db"] == pytest.approx(120.0, abs=0.01)
    assert m["pm_deg"] == pytest.approx(margins(F, poles(100, 1e4, 1e6))["pm_deg"])


@pytest.mark.parametrize("end, inside", [(1 + 1e-4, True), (1 - 1e-4, False)])
def test_a_phase_crossover_just_inside_and_just_past_the_last_point(end, inside):
    fx = math.sqrt(3) * 1e5                   # three equal poles: -180 deg here, |T| = 4 / 8
    sweep = np.append(F[F < 0.85 * fx], end * fx)
    t = 4 * np.ones(len(sweep), dtype=complex) / (1 + 1j * sweep / 1e5) ** 3
    m = margins(sweep, t)
    if inside:
        assert m["gm_hz"] == pytest.approx(fx, rel=0.01) and m["gm_hz"] <= sweep[-1]
        assert m["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.05) and m["gm_floor_db"] is None
    else:
        assert m["gm_db"] == math.inf and m["gm_hz"] is None
        assert m["gm_floor_db"] == pytest.approx(-20 * math.log10(abs(t[-1])), abs=1e-9)
        assert m["gm_floor_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_a_dip_below_minus_180_before_the_crossover_is_not_looked_for():
    # three poles at 1 kHz take the phase to -219 deg; two zeros at 30 kHz bring it back
    # to -105 deg at fc near 1 MHz; two poles at 10 MHz take it through -180 again there
    s = 1j * F
    t = 9e5 * (1 + s / 3e4) ** 2 / (1 + s / 1e3) ** 3 / (1 + s / 1e7) ** 2
    m = margins(F, t)
    phase = np.degrees(np.unwrap(np.angle(t)))
    assert np.min(phase[F < m["fc_hz"]]) < -210 and m["pm_deg"] > 60
    assert m["gm_hz"] > m["fc_hz"] and 9e6 < m["gm_hz"] < 11e6 and 20 < m["gm_db"] < 30


def test_a_negative_phase_margin_gives_a_negative_gain_margin_before_fc():
    m = margins(F, poles(100, 1e5, 1e5, 1e5))             # -180 deg at sqrt(3) 100 kHz, |T| = 12.5
    assert m["pm_deg"] < 0
    assert m["gm_hz"] == pytest.approx(math.sqrt(3) * 1e5, rel=0.01) and m["gm_hz"] < m["fc_hz"]
    assert m["gm_db"] == pytest.approx(-20 * math.log10(12.5), abs=0.05)


@pytest.mark.parametrize("bad, message", [(math.nan, "not finite"), (math.inf, "not finite"),
                                          (0.0, "T is 0 at 1e\\+09 Hz")])
def test_a_non_finite_or_zero_t_past_the_phase_crossover_fails(bad, message):
    t = poles(4, 1e5, 1e5, 1e5)
    t[-1] = bad
    with pytest.raises(LoopGainError, match=message):
        margins(F, t)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_goes_by_the_phase_margin_alone(order):
    # loop 0: the smaller phase margin and no phase crossover; loop 1: a 6 dB gain margin
    loops = [margins(F, poles(100, 1e4, 1e5)), margins(F, poles(4, 1e5, 1e5, 1e5))]
    assert loops[0]["pm_deg"] < loops[1]["pm_deg"] - 5
    assert loops[0]["gm_db"] == math.inf and loops[1]["gm_db"] < 7
    got = least([loops[k] for k in order])
    assert got is loops[0] and got["gm_floor_db"] > 100


def test_report_lines_print_the_gain_margin_or_inf_and_the_floor():
    finite_lines = report_lines(margins(F, poles(4, 1e5, 1e5, 1e5)))
    assert [x.split(" = ")[0] for x in finite_lines] == ["fc_hz", "pm_deg", "t0_db", "gm_db", "gm_hz"]
    assert finite_lines[3] == "gm_db = 6.022"
    inf_lines = report_lines(margins(F, poles(100, 1e4, 1e6)))
    assert inf_lines[3:] == ["gm_db = inf", "gm_floor_db = 120.000"]
    assert float(inf_lines[3].split(" = ")[1]) == math.inf
    assert spice.values("\n".join(inf_lines))["gm_floor_db"] == pytest.approx(120.0)


# -- the records -----------------------------------------------------------------------------
NAMES = ("v(n_load)", "v(n_drv)", "i(vlb_n)")


def write_record(path: Path, f, vectors, names=NAMES):
    """As ngspice 45's wrdata writes an AC run with wr_vecnames and wr_singlescale: a header of
    `frequency` and each name twice, then rows of '% .8e ' numbers (re, im of each vector)."""
    head = " " + "".join(f"{n:<16}" for n in ("frequency", *(x for n in names for x in (n, n))))
    rows = [" " + "".join(f"{v: .8e} " for v in (fk, *(p for vec in vectors for p in (vec[k].real,
                                                                                      vec[k].imag))))
            for k, fk in enumerate(f)]
    path.write_text(head + "\n" + "\n".join(rows) + "\n")


def synthetic_runs(tmp_path: Path, f=(1e2, 1e3, 1e4, 1e5, 1e6), t=None):
    """Two records of a probe on a unilateral loop with T (default 100 / (1 + j f / 10 kHz)) and
    YD = YL, so that Tv = (gm + YL)/YD and Ti = (YD + gm)/YL are both 2 T + 1. Voltage run:
    vl - vd = 1 V and Tv = -vd/vl give vl = 1/(1 + Tv). Current run: Ti = -(1 + i)/i gives
    i = -1/(1 + Ti)."""
    f = np.asarray(f, dtype=float)
    t = 100 / (1 + 1j * f / 1e4) if t is None else np.asarray(t, dtype=complex)
    tv = 2 * t + 1
    vl = 1 / (1 + tv)
    vd = vl - 1
    i = -1 / (1 + tv)                     # Ti = -(1 + i)/i = tv
    fv, fi = tmp_path / "v.txt", tmp_path / "i.txt"
    write_record(fv, f, (vl, vd, i))
    write_record(fi, f, (vl, vl, i))
    return fv, fi, t


def test_records_in_the_wrdata_form_give_the_loop_gain(tmp_path):
    fv, fi, t = synthetic_runs(tmp_path)
    assert fv.read_text().startswith(" frequency       v(n_load)       v(n_load)       v(n_drv) ")
    f, run_v, run_i = read_runs(fv, fi)
    assert np.allclose(loop_gain(f, run_v, run_i), t, rtol=1e-6)
    f2, run_v2, _ = read_runs(fv, fi, ["V(N_DRV)", "v(n_load)", "i(vlb_n)"])   # named, any case
    assert np.allclose(run_v2.v_load, run_v.v_drv) and np.allclose(f2, f)


def garble(fv: Path, fi: Path, case: str):
    lines = fv.read_text().splitlines()
    if case == "missing":
        fi.unlink()
    elif case == "empty":
        fv.write_text("")
    elif case == "no header":
        fv.write_text("\n".join(lines[1:]) + "\n")
    elif case == "non-numeric":
        lines[2] = lines[2].replace("e+03", "e+0x", 1)
        fv.write_text("\n".join(lines) + "\n")
    elif case == "short row":
        lines[3] = " ".join(lines[3].split()[:-1])
        fv.write_text("\n".join(lines) + "\n")
    elif case == "rows":
        fv.write_text("\n".join(lines[:-1]) + "\n")
    elif case == "frequency":
        lines[3] = lines[3].replace(" 1.00000000e+04", " 1.10000000e+04", 1)
        fv.write_text("\n".join(lines) + "\n")
        lines_i = fi.read_text().splitlines()
        lines_i[3] = lines_i[3].replace(" 1.00000000e+04", " 1.20000000e+04", 1)
        fi.write_text("\n".join(lines_i) + "\n")
    elif case == "unsorted":
        lines[2], lines[3] = lines[3], lines[2]
        fv.write_text("\n".join(lines) + "\n")
    elif case == "real column":
        fv.write_text(" frequency v(n_load) v(n_load) v(n_drv) v(n_drv) i(vlb_n)\n")
    elif case == "four vectors":
        fv.write_text(lines[0] + " v(x) v(x)\n")
    elif case == "header only":
        fv.write_text(lines[0] + "\n")


@pytest.mark.parametrize("case, vectors, message", [
    ("missing", None, r"cannot read .*i\.txt"),
    ("empty", None, "empty"),
    ("no header", None, "line 1: the header starts .*not 'frequency'"),
    ("non-numeric", None, r"v\.txt, line 3: .*not a row of numbers"),
    ("short row", None, r"line 4: 6 fields, the header has 7"),
    ("rows", None, "5 rows, the current run .* 4|4 rows, the current run .* 5"),
    ("frequency", None, r"row 3 of the runs: 11000 Hz .* 12000 Hz"),
    ("unsorted", None, r"v\.txt, line 4: .*unsorted"),
    ("real column", None, "no imaginary column"),
    ("four vectors", None, "4 vectors"),
    ("header only", None, "0 rows"),
    (None, ["v(n_load)", "v(n_drv)", "i(vlb_m)"], r"no column 'i\(vlb_m\)'"),
    (None, ["v(n_load)", "v(n_drv)"], "three vectors are needed"),
])
def test_garbled_records_fail(tmp_path, case, vectors, message):
    fv, fi, _ = synthetic_runs(tmp_path)
    if case:
        garble(fv, fi, case)
    with pytest.raises(LoopGainError, match=message):
        read_runs(fv, fi, vectors)


def test_loop_gain_fails_on_a_zero_vector_or_unequal_rows():
    f = np.array([1e2, 1e3])
    one = np.ones(2, dtype=complex)
    with pytest.raises(LoopGainError, match="not finite at 100 Hz"):
        loop_gain(f, Run(0 * one, -one, one), Run(one, one, 0 * one))
    # one side of no admittance is no failure: i(Vlb) = 0 gives Tv, v(N_load) = 0 gives Ti
    assert np.allclose(loop_gain(f, Run(0.01 * one, -0.99 * one, one), Run(one, one, 0 * one)), 99)
    assert np.allclose(loop_gain(f, Run(0 * one, -one, one), Run(one, one, -0.01 * one)), 99)
    with pytest.raises(LoopGainError, match="one length"):
        loop_gain(f, Run(one, -one, one), Run(one, one, -0.01 * one[:1]))


# -- the command line ------------------------------------------------------------------------
def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "douprim.measure.loopgain", *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=60)


def test_command_line_prints_the_figures(tmp_path):
    fv, fi, t = synthetic_runs(tmp_path, f=np.logspace(2, 8, 121))
    p = run_cli(fv, fi, "--vectors", *NAMES)
    assert p.returncode == 0, p.stderr
    assert p.stdout.splitlines()[3:] == ["gm_db = inf", "gm_floor_db = 40.000"]
    got = spice.values(p.stdout)                          # numbers only: the inf line is skipped
    assert list(got) == ["fc_hz", "pm_deg", "t0_db", "gm_floor_db"]
    assert got["fc_hz"] == pytest.approx(1e4 * math.sqrt(9999), rel=1e-3)
    assert got["t0_db"] == pytest.approx(40.0, abs=1e-3)


def test_command_line_prints_a_finite_gain_margin(tmp_path):
    f = np.logspace(2, 8, 121)
    fv, fi, t = synthetic_runs(tmp_path, f=f, t=4 / (1 + 1j * f / 1e5) ** 3)
    p = run_cli(fv, fi)
    assert p.returncode == 0, p.stderr
    got = spice.values(p.stdout)
    assert list(got) == ["fc_hz", "pm_deg", "t0_db", "gm_db", "gm_hz"]
    assert got["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert got["gm_hz"] == pytest.approx(math.sqrt(3) * 1e5, rel=0.01)


@pytest.mark.parametrize("which", ["missing", "reversed", "two vectors"])
def test_command_line_fails_without_a_figure(tmp_path, which):
    fv, fi, _ = synthetic_runs(tmp_path)
    args = {"missing": (fv, tmp_path / "nothing.txt"), "reversed": (fi, fv),
            "two vectors": (fv, fi, "--vectors", *NAMES[:2])}[which]
    p = run_cli(*args)
    assert p.returncode == 1
    assert "fc_hz" not in p.stdout and "douprim.measure.loopgain:" in p.stderr


# -- a sky130 loop ---------------------------------------------------------------------------
def follower_deck(probe: bool) -> str:
    """A flipped follower: nfet M1 (gate vin, source x, drain n) carries Ib; pfet M2 (gate n)
    takes the rest of Isnk at x. x up -> M1 less -> n up -> M2 less -> x down."""
    n_drv, n_load = ("n_drv", "n_load") if probe else ("n", "n")
    lines = [
        "* sky130 flipped follower at tt (tests/test_loopgain.py)",
        "* Ideal elements, all of this bench: Vdd, Vin, the bias current Ib, the sink Isnk"
        + (", the probe Vlb_n Ilb_n" if probe else ""),
        spice.header(spice.corners()["tt"]).rstrip(),
        "Vdd vdd 0 {vdd}", "Vin vin 0 1.0", f"Ib vdd {n_drv} 10u", "Isnk x 0 40u",
        f"XM1 {n_drv} vin x 0 sky130_fd_pr__nfet_01v8 W=8 L=1 nf=1",
        f"XM2 x {n_load} vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=1",
    ]
    if probe:
        lines.append(probe_lines("n", "n_drv", "n_load").rstrip())
    lines += [".control", "set num_threads=1", "set numdgt=12", "op",
              "print v(n_drv) v(n_load) v(x)" if probe else "print v(n) v(x)"]
    if probe:
        lines.append(control_lines("n", "lg_v.txt", "lg_i.txt", "dec 20 1k 10g").rstrip())
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def test_a_sky130_follower_loop_keeps_its_operating_point_and_has_margins(tmp_path):
    bare = spice.run(follower_deck(False), tmp_path / "bare", ["v(n)", "v(x)"])
    probed = spice.run(follower_deck(True), tmp_path / "probed", ["v(n_drv)", "v(n_load)", "v(x)"])
    assert 0.3 < bare["v(n)"] < 1.5 and 0.1 < bare["v(x)"] < 0.8
    for key, ref in (("v(n_drv)", "v(n)"), ("v(n_load)", "v(n)"), ("v(x)", "v(x)")):
        assert abs(probed[key] - bare[ref]) < 1e-6, (key, probed[key], bare[ref])
    f, run_v, run_i = read_runs(tmp_path / "probed" / "lg_v.txt", tmp_path / "probed" / "lg_i.txt")
    m = margins(f, loop_gain(f, run_v, run_i))
    assert all(math.isfinite(m[k]) for k in ("fc_hz", "pm_deg", "t0_db"))
    assert 1e6 < m["fc_hz"] < 1e10 and -180 < m["pm_deg"] < 180 and m["t0_db"] > 20
    if m["gm_hz"] is None:
        assert m["gm_db"] == math.inf and math.isfinite(m["gm_floor_db"])
    else:
        assert m["gm_db"] > 0 and m["gm_hz"] > m["fc_hz"] and m["gm_floor_db"] is None
