# ---------------------------------------------------------------------------
# test_acfit.py   AC figures of the integrator against hand values
# ---------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from douprim.measure.acfit import (AcFitError, deviation, fit, largest, lf_pole, peak_above, read_record,
                                  report_lines, unity)

ROOT = Path(__file__).resolve().parent.parent
FU = 40e3


def grid(start=100.0, stop=10e6, per_decade=20, digits=8):
    """ngspice's `ac dec 20 100 10meg` frequencies, as wrdata writes them (digits after the point)."""
    n = round(per_decade * math.log10(stop / start))
    return np.array([float(f"{start * 10 ** (k / per_decade):.{digits}e}") for k in range(n + 1)])


def ideal(f, fu=FU):
    return fu / (1j * f)


def pole(f, p):
    return 1 / (1 + 1j * f / p)


def zero(f, z):
    return 1 + 1j * f / z


def write_record(path: Path, f, vecs: dict, digits: int = 8):
    """As ngspice 45's wrdata writes an AC record after wr_vecnames and wr_singlescale: a header
    of ' ' + name padded to digits + 7 per column, then each number as '% .{digits}e ' (default
    8 digits: ' frequency       h               h              ' and
    ' 1.00000000e+02  9.99999605e-01 -6.28318283e-04 '); `set numdgt=15` gives digits 15."""
    names = ["frequency"] + [n for n in vecs for _ in (0, 1)]
    cols = [np.asarray(f, dtype=float)]
    for v in vecs.values():
        v = np.asarray(v, dtype=complex)
        cols += [v.real, v.imag]
    head = "".join(f" {n:<{digits + 7}}" for n in names)
    rows = ("".join(f"{x: .{digits}e} " for x in row) for row in zip(*cols))
    path.write_text(head + "\n" + "\n".join(rows) + "\n")
    return path


def hand_fu(fu0, b):
    """f_u of H = fu0/(j f) B(f): the root of fu0 |B(fu)| / fu = 1 by fixed-point iteration
    (B is nearly flat at f_u: a contraction)."""
    fu = fu0
    for _ in range(200):
        fu = fu0 * abs(b(fu))
    return fu


def hand_dev(fu0, b, f):
    """dev(f) = 20 log10(|H(f)| f / fu) = 20 log10(fu0 |B(f)| / fu)."""
    return 20 * math.log10(fu0 * abs(b(f)) / hand_fu(fu0, b))


# -- 1. the ideal integrator ------------------------------------------------------------------
@pytest.mark.parametrize("fu", [40e3, 37.3e3])
def test_an_ideal_integrator_gives_fu_exactly_and_no_deviation(tmp_path, fu):
    f = grid(digits=15)
    rec = write_record(tmp_path / "h.txt", f, {"h": ideal(f, fu)}, digits=15)
    for r in (fit(*read_record(rec)), fit(f, ideal(f, fu))):
        assert r["fu_hz"] == pytest.approx(fu, rel=1e-9)
        assert r["phase_deg"] == pytest.approx(-90.0, abs=1e-9)
        assert abs(r["dev_db"]) < 1e-9 and r["mag_dev_db"] < 1e-9
    # ngspice's default 9 digits: 5e-9 of rounding on each number
    f = grid()
    r = fit(*read_record(write_record(tmp_path / "h9.txt", f, {"h": ideal(f, fu)})))
    assert r["fu_hz"] == pytest.approx(fu, rel=1e-7) and r["mag_dev_db"] < 1e-6


# -- 2. one extra pole ----------------------------------------------------------------------
def test_one_extra_pole_at_500_khz_against_the_hand_values(tmp_path):
    p = 500e3
    f = grid()
    r = fit(*read_record(write_record(tmp_path / "h.txt", f, {"h": ideal(f) * pole(f, p)})))
    fu = hand_fu(FU, lambda x: pole(x, p))
    assert FU / fu / math.sqrt(1 + (fu / p) ** 2) == pytest.approx(1.0, abs=1e-12)
    want = 20 * math.log10(FU / (fu * math.sqrt(1 + 16)))
    assert want == pytest.approx(-12.3, abs=0.05)
    assert 20 * math.log10(r["fu_hz"] / fu) == pytest.approx(0.0, abs=0.01)
    assert r["dev_db"] == pytest.approx(want, abs=0.01) and r["dev_hz"] == 2e6
    assert r["mag_dev_db"] == pytest.approx(-want, abs=0.01)
    assert r["phase_deg"] == pytest.approx(-90 - math.degrees(math.atan(fu / p)), abs=0.05)


# -- 3. a pole-zero doublet -------------------------------------------------------------------
def test_a_doublet_against_the_hand_deviation_at_2_mhz(tmp_path):
    p = 300e3
    b = lambda x: zero(x, 2 * p) * pole(x, p)          # noqa: E731
    f = grid()
    r = fit(*read_record(write_record(tmp_path / "h.txt", f, {"h": ideal(f) * b(f)})))
    fu = hand_fu(FU, b)
    # |B(2 MHz)| = sqrt(1 + (10/3)^2) / sqrt(1 + (20/3)^2) = 0.5163: -5.74 dB, and fu/FU = |B(fu)|
    want = 20 * math.log10(math.sqrt(1 + (2e6 / (2 * p)) ** 2) / math.sqrt(1 + (2e6 / p) ** 2)
                           * FU / fu)
    assert want == pytest.approx(hand_dev(FU, b, 2e6), abs=1e-12)
    assert r["dev_db"] == pytest.approx(want, abs=0.01) and r["dev_hz"] == 2e6
    assert deviation(f, ideal(f) * b(f), fu) == pytest.approx((want, 2e6), abs=0.01)


# -- 4. the worst of several records, in both orders ------------------------------------------
CASES = {"pole 6.4 MHz": lambda x: pole(x, 6.4e6),       # -0.41 dB at 2 MHz
         "zero 4.2 MHz": lambda x: zero(x, 4.2e6),       # +0.88 dB
         "pole 2.9 MHz": lambda x: pole(x, 2.9e6)}       # -1.69 dB


@pytest.mark.parametrize("small, big", [("pole 6.4 MHz", "zero 4.2 MHz"), ("zero 4.2 MHz", "pole 2.9 MHz")])
@pytest.mark.parametrize("flip", [False, True])
def test_largest_picks_the_larger_deviation_in_either_order(tmp_path, small, big, flip):
    f = grid()
    files = [write_record(tmp_path / f"{k}.txt", f, {"h": ideal(f) * CASES[k](f)})
             for k in (small, big)]
    if flip:
        files.reverse()
    figs = [fit(*read_record(p)) for p in files]
    want = hand_dev(FU, CASES[big], 2e6)
    assert abs(want) > abs(hand_dev(FU, CASES[small], 2e6)) + 0.4
    got = largest(figs)
    assert got is figs[1 if not flip else 0]
    assert got["dev_db"] == pytest.approx(want, abs=0.01)
    p = run_cli(*files)
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert len(lines) == 11 and lines[-1].startswith("mag_dev_worst_db = ")
    assert float(lines[-1].split("=")[1]) == pytest.approx(got["mag_dev_db"], abs=5e-5)
    assert float(lines[-1].split("=")[1]) == pytest.approx(abs(want), abs=0.01)
    assert [float(x.split("=")[1]) for x in lines if x.startswith("mag_dev_db")] == \
        pytest.approx([fg["mag_dev_db"] for fg in figs], abs=1e-4)


def test_largest_takes_the_first_on_a_tie_and_fails_on_nothing():
    a, b = {"mag_dev_db": 0.5}, {"mag_dev_db": 0.5}
    assert largest([a, b]) is a and largest([b, a]) is b
    with pytest.raises(AcFitError, match="no records"):
        largest([])
    with pytest.raises(AcFitError, match="record 1: no mag_dev_db"):
        largest([a, {"dev_db": 1.0}])
    with pytest.raises(AcFitError, match="not finite"):
        largest([a, {"mag_dev_db": math.nan}])


# -- 5. a peak and a dip, both orders of which is larger ---------------------------------------
def peaking(f0, gain_db, q=4.0):
    """(s^2 + s w0/Qz + w0^2) / (s^2 + s w0/Qp + w0^2), Qp/Qz = 10^(gain/20): |B| is 1 far from
    f0 and exactly 10^(gain/20) at f0, its extreme (a peak for gain > 0, a dip for gain < 0)."""
    qz, qp = q, q * 10 ** (gain_db / 20)
    def b(f):
        s, w0 = 1j * np.asarray(f) / f0, 1.0
        return (s * s + s * w0 / qz + w0) / (s * s + s * w0 / qp + w0)
    return b


@pytest.mark.parametrize("peak_db, dip_db, at", [(1.0, -0.6, 1e6), (0.6, -1.0, 100e3)])
def test_a_peak_and_a_dip_give_the_larger_signed(tmp_path, peak_db, dip_db, at):
    pk, dp = peaking(1e6, peak_db), peaking(100e3, dip_db)     # both grid points
    b = lambda x: pk(x) * dp(x)                                  # noqa: E731
    f = grid()
    r = fit(*read_record(write_record(tmp_path / "h.txt", f, {"h": ideal(f) * b(f)})))
    want = hand_dev(FU, b, at)
    assert want == pytest.approx(peak_db if at == 1e6 else dip_db, abs=0.03)  # fu moves a little
    assert r["dev_hz"] == at and r["dev_db"] == pytest.approx(want, abs=0.01)


# -- 6. no unity crossing ---------------------------------------------------------------------
@pytest.mark.parametrize("fu, message", [(20e6, "never falls to 1"), (10.0001e6, "never falls to 1"),
                                         (50.0, "not above 1"), (100.0, "not above 1")])
def test_a_record_without_a_fall_through_1_fails(tmp_path, fu, message):
    f = grid()
    with pytest.raises(AcFitError, match=message):
        unity(f, ideal(f, fu))
    p = run_cli(write_record(tmp_path / "h.txt", f, {"h": ideal(f, fu)}))
    assert p.returncode == 1 and p.stdout == "" and message in p.stderr


@pytest.mark.parametrize("fu", [100.001, 10e6])
def test_just_inside_either_end_of_the_record_crosses(fu):
    f = grid(digits=15)
    assert unity(f, ideal(f, fu))[0] == pytest.approx(fu, rel=1e-9)


# -- 7. garbled records -----------------------------------------------------------------------
GOOD_HEAD = " frequency       h               h              \n"
ROW1 = " 1.00000000e+02  4.00000000e+02 -6.28318283e+00 \n"
ROW2 = " 1.12201845e+02  3.56499000e+02 -5.00000000e+00 \n"
ROW3 = " 1.25892541e+02  3.17700000e+02 -4.00000000e+00 \n"


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "empty"),
    ("\n \n", "empty"),
    (GOOD_HEAD, "0 rows"),
    (GOOD_HEAD + ROW1 + ROW2, "2 rows; at least 3"),
    (GOOD_HEAD + ROW1 + ROW3 + ROW2, "line 4: frequency 1.12201845e\\+02 does not rise.*not sorted"),
    (GOOD_HEAD + ROW1 + ROW1 + ROW3, "line 3: .*does not rise"),
    (GOOD_HEAD + ROW1.replace(" 1.00000000e+02", "-1.00000000e+02") + ROW2 + ROW3, "line 2: .*not positive"),
    (" frequency       v(a)            v(a)           \n" + ROW1 + ROW2 + ROW3, "line 1: no vector 'h'"),
    (" frequency       h              \n 1.0e+02 4.0e+02\n 1.1e+02 3.5e+02\n 1.2e+02 3.0e+02\n",
     "columns 1, not exactly two"),
    (" frequency h v(a) h\n" + " 1e2 1 2 3\n 2e2 1 2 3\n 3e2 1 2 3\n", "columns 1, 3, not exactly two adjacent"),
    (" frequency h h h h\n" + " 1e2 1 2 3 4\n 2e2 1 2 3 4\n 3e2 1 2 3 4\n", "not exactly two"),
    (" time            h               h              \n" + ROW1 + ROW2 + ROW3, "line 1: .*'time', not 'frequency'"),
    (ROW1 + ROW2 + ROW3, "line 1: .*not 'frequency'"),
    (GOOD_HEAD + ROW1 + " 1.12201845e+02  3.56499000e+02\n" + ROW3, "line 3: 2 fields, the header has 3"),
    (GOOD_HEAD + ROW1 + ROW2 + " 1.25892541e+02  abc -4.0\n", "line 4, column 1 = 'abc' is not a number"),
    (GOOD_HEAD + ROW1 + ROW2 + " 1.25892541e+02  nan -4.0\n", "line 4, column 1 = 'nan' is not finite"),
    (GOOD_HEAD + ROW1 + ROW2 + " 1.25892541e+02  3.0 -inf\n", "line 4, column 2 = '-inf' is not finite"),
])
def test_garbled_records_fail_by_the_reader_and_the_command_line(tmp_path, text, message):
    rec = tmp_path / "h.txt"
    if text is not None:
        rec.write_text(text)
    with pytest.raises(AcFitError, match=message):
        read_record(rec)
    p = run_cli(rec)
    assert p.returncode == 1 and p.stdout == ""
    assert p.stderr.startswith("douprim.measure.acfit: ") and len(p.stderr.strip().splitlines()) == 1


def test_the_named_vector_among_several_and_a_missing_name(tmp_path):
    f = grid()
    rec = write_record(tmp_path / "h.txt", f, {"v(a)": 3 * ideal(f), "h": ideal(f), "i(x)": ideal(f)})
    assert rec.read_text().splitlines()[0].split() == ["frequency", "v(a)", "v(a)", "h", "h", "i(x)", "i(x)"]
    assert np.allclose(read_record(rec)[1], ideal(f), rtol=1e-8)
    assert np.allclose(read_record(rec, "v(a)")[1], 3 * ideal(f), rtol=1e-8)
    with pytest.raises(AcFitError, match="no vector 'g'"):
        read_record(rec, "g")
    p = run_cli(rec, "--name", "v(a)")
    assert p.returncode == 0 and "fu_khz = 120.0000" in p.stdout
    p = run_cli(rec, "--name", "g")
    assert p.returncode == 1 and "no vector 'g'" in p.stderr


def test_one_bad_file_among_good_ones_fails_the_command_line(tmp_path):
    f = grid()
    good = write_record(tmp_path / "good.txt", f, {"h": ideal(f)})
    p = run_cli(good, tmp_path / "missing.txt")
    assert p.returncode == 1 and p.stdout == "" and "missing.txt" in p.stderr


@pytest.mark.parametrize("f, h, message", [
    ([1.0, 2.0], [1, 2], "at least 3"),
    ([1.0, 2.0, 3.0], [1, 2], "equal rows"),
    ([1.0, 3.0, 2.0], [3, 2, 1], "strictly rising"),
    ([0.0, 1.0, 2.0], [3, 2, 1], "strictly rising"),
    ([1.0, 2.0, 3.0], [3, math.nan, 1], "not finite"),
    ([1.0, 2.0, 3.0], [3, 0, 1], r"\|h\| is 0"),
])
def test_garbled_rows_fail_by_the_functions(f, h, message):
    for fn in (unity, lf_pole, fit, lambda a, b: deviation(a, b, FU), lambda a, b: peak_above(a, b, FU)):
        with pytest.raises(AcFitError, match=message):
            fn(f, h)


# -- 8. the damping pole ----------------------------------------------------------------------
def damped(f, f1, p=300e3, fu0=FU):
    """K/(j 2 pi f + 2 pi f1) with K = 2 pi fu0, times a pole at p."""
    return 2 * math.pi * fu0 / (2j * math.pi * f + 2 * math.pi * f1) * pole(f, p)


@pytest.mark.parametrize("f1", [2.0, -0.9])
def test_the_damping_pole_either_side_of_the_axis(tmp_path, f1):
    f = grid()
    r = fit(*read_record(write_record(tmp_path / "h.txt", f, {"h": damped(f, f1)})))
    assert r["f1_hz"] == pytest.approx(f1, rel=0.03)
    assert lf_pole(f, damped(f, f1)) == pytest.approx(f1, rel=1e-3)     # f1 a 50th of 100 Hz or less
    assert r["fu_hz"] == pytest.approx(hand_fu(FU, lambda x: pole(x, 300e3) * x / (x - 1j * f1)), rel=1e-4)
    assert abs(lf_pole(f, ideal(f) * pole(f, 300e3))) < 1e-3                # no damping: 0


def test_the_damping_fit_needs_three_points_below_fmax():
    f = grid()                                    # 100, 112.2, 125.9 Hz, ...
    h = damped(f, 2.0)
    with pytest.raises(AcFitError, match="2 points at or below 120 Hz"):
        lf_pole(f, h, fmax=120.0)
    assert lf_pole(f, h, fmax=126.0) == pytest.approx(2.0, rel=0.03)
    with pytest.raises(AcFitError, match="0 points at or below 1000 Hz"):
        lf_pole(grid(start=1.1e3), damped(grid(start=1.1e3), 2.0))


@pytest.mark.parametrize("f1", [19.0, -21.0, 600.0, 5000.0, -300.0])
def test_the_damping_pole_far_above_and_below_the_first_frequency(f1):
    # y = f Re(1/H)/Im(1/H) = (f1 - f^2/fh)/(1 + f1/fh) under a 300 kHz pole: f1/(1 + f1/fh) by hand
    f = grid()
    h = damped(f, f1)
    assert lf_pole(f, h) == pytest.approx(f1 / (1 + f1 / 300e3), rel=1e-4)


def test_an_inverted_integrator_fails_the_damping_fit():
    f = grid()
    with pytest.raises(AcFitError, match="not between -180 and 0"):
        lf_pole(f, -ideal(f))


# -- 9. the window's ends ---------------------------------------------------------------------
@pytest.mark.parametrize("f, passes", [
    (np.append(grid(stop=1e6 * 10 ** 0.25), 1.9e6), False),          # ends at 1.9 MHz
    (np.append(grid(stop=1e6 * 10 ** 0.25), 2e6 * (1 - 1e-5)), False),
    (np.append(grid(stop=1e6 * 10 ** 0.25), 2e6 * (1 - 1e-7)), True),
    (np.append(grid(stop=1e6 * 10 ** 0.25), 2e6), True),
    (np.insert(grid(start=10e3 * 10 ** 0.05), 0, 11e3), False),      # starts at 11 kHz
    (np.insert(grid(start=10e3 * 10 ** 0.05), 0, 10e3 * (1 + 1e-5)), False),
    (np.insert(grid(start=10e3 * 10 ** 0.05), 0, 10e3 * (1 + 1e-7)), True),
    (np.concatenate(([10e3], np.geomspace(12e3, 1.9e6, 40), [2e6])), True),   # ends on both
])
def test_the_record_must_cover_10_khz_to_2_mhz(f, passes):
    f = np.asarray(f)
    h = ideal(f) * pole(f, 500e3)
    if passes:
        dev, at = deviation(f, h, FU)
        assert at == 2e6 and dev == pytest.approx(20 * math.log10(1 / math.sqrt(1 + 16)), abs=1e-3)
    else:
        with pytest.raises(AcFitError, match="does not cover the window 10000-2000000 Hz"):
            deviation(f, h, FU)


@pytest.mark.parametrize("kw, message", [({"fu": 0.0}, "fu = 0.0 is not positive"),
                                         ({"fu": math.inf}, "not finite"),
                                         ({"fu": FU, "lo": 2e6, "hi": 10e3}, "empty")])
@pytest.mark.parametrize("fn", [deviation, peak_above])
def test_bad_window_arguments_fail(kw, message, fn):
    f = grid()
    with pytest.raises(AcFitError, match=message):
        fn(f, ideal(f), **kw)


# -- 10. the peak above the line from 2 to 10 MHz ----------------------------------------------
def peak_figure(f, b):
    h = ideal(f) * b(f)
    return peak_above(f, h, unity(f, h)[0])


def test_an_ideal_integrator_has_no_peak_above_the_line():
    f = grid(digits=15)
    db, hz = peak_figure(f, lambda x: np.ones(len(x)))
    assert abs(db) < 1e-9 and 2e6 <= hz <= 10e6


def test_a_resonant_peak_at_5_mhz_against_its_hand_height():
    b = peaking(5e6, 2.0)                     # 2 dB at 5 MHz, between grid points 4.47 and 5.01 MHz
    db, hz = peak_figure(grid(), b)
    assert hand_dev(FU, b, 5e6) == pytest.approx(2.0, abs=1e-3)
    assert db == pytest.approx(hand_dev(FU, b, 5e6), abs=0.05)
    assert hz == pytest.approx(10 ** 6.7, rel=1e-8)


def test_a_response_below_the_line_gives_a_negative_peak_at_2_mhz():
    b = lambda x: pole(x, 3e6)                                   # noqa: E731
    db, hz = peak_figure(grid(), b)
    assert db == pytest.approx(hand_dev(FU, b, 2e6), abs=0.01) and db < -1.0 and hz == 2e6


def test_a_peak_at_11_mhz_counts_only_through_the_interpolated_end():
    # the grid from 110 Hz holds 9.80 and 11.0 MHz, not 10 MHz: |H| at 10 MHz is interpolated
    b = peaking(11e6, 3.0)
    f = grid(start=110.0, stop=22e6)
    assert 10e6 not in f and 11e6 in f
    db, hz = peak_figure(f, b)
    assert hz == 10e6 and db == pytest.approx(hand_dev(FU, b, 10e6), abs=0.01)
    assert db < hand_dev(FU, b, 11e6) - 1.0


@pytest.mark.parametrize("heights", [(1.0, 0.6), (0.6, 1.0)])
def test_the_larger_of_two_peaks_in_either_order(heights):
    at = (10 ** 6.5, 10 ** 6.85)              # grid points, 3.16 and 7.08 MHz
    one, two = peaking(at[0], heights[0], q=8.0), peaking(at[1], heights[1], q=8.0)
    b = lambda x: one(x) * two(x)                                # noqa: E731
    big = at[heights.index(1.0)]
    db, hz = peak_figure(grid(), b)
    assert hz == pytest.approx(big, rel=1e-8)
    assert db == pytest.approx(hand_dev(FU, b, big), abs=0.01) and db == pytest.approx(1.0, abs=0.05)


@pytest.mark.parametrize("f, passes", [
    (np.append(grid(stop=9e6), 10e6 * (1 - 1e-5)), False),
    (np.append(grid(stop=9e6), 10e6 * (1 - 1e-7)), True),
    (np.append(grid(stop=2e6), 2e6), False),                     # stops at 2 MHz
    (np.insert(grid(start=2.2e6, stop=11e6), 0, 2e6 * (1 + 1e-5)), False),
    (np.insert(grid(start=2.2e6, stop=11e6), 0, 2e6 * (1 + 1e-7)), True),
])
def test_the_record_must_cover_2_to_10_mhz(f, passes):
    h = ideal(f) * pole(f, 3e6)
    if passes:
        db, hz = peak_above(f, h, FU)
        assert hz == pytest.approx(2e6, rel=1e-6) and db == pytest.approx(-20 * math.log10(math.hypot(1, 2 / 3)),
                                                                        abs=1e-3)
    else:
        with pytest.raises(AcFitError, match="does not cover the window 2000000-10000000 Hz"):
            peak_above(f, h, FU)


def test_fit_still_takes_a_record_that_stops_at_2_mhz(tmp_path):
    f = np.append(grid(stop=2e6), 2e6)
    rec = write_record(tmp_path / "h.txt", f, {"h": ideal(f) * pole(f, 3e6)})
    assert fit(*read_record(rec))["dev_hz"] == 2e6
    assert run_cli(rec).returncode == 0
    p = run_cli(rec, "--peak")
    assert p.returncode == 1 and p.stdout == ""
    assert len(p.stderr.strip().splitlines()) == 1 and "does not cover the window 2000000-10000000" in p.stderr


def test_report_lines_add_the_peak_only_when_asked():
    f = grid()
    h = ideal(f) * peaking(5e6, 2.0)(f)
    fig = fit(f, h)
    assert report_lines(fig) == report_lines(fig, None) and len(report_lines(fig)) == 5
    lines = report_lines(fig, peak_above(f, h, fig["fu_hz"]))
    assert lines[:5] == report_lines(fig) and [x.split(" = ")[0] for x in lines[5:]] == ["peak_above_db",
                                                                                        "peak_above_hz"]
    assert lines[6] == "peak_above_hz = 5011872.3"
    with pytest.raises(AcFitError, match="not finite"):
        report_lines(fig, (math.nan, 5e6))


@pytest.mark.parametrize("flip", [False, True])
def test_command_line_prints_the_peak_of_each_record(tmp_path, flip):
    f = grid()
    bs = [peaking(5e6, 2.0), lambda x: pole(x, 3e6)]
    files = [write_record(tmp_path / f"h{k}.txt", f, {"h": ideal(f) * b(f)}) for k, b in enumerate(bs)]
    if flip:
        files.reverse()
    p = run_cli(*files, "--peak")
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert len(lines) == 15 and lines[-1].startswith("mag_dev_worst_db = ")
    got = [float(x.split(" = ")[1]) for x in lines if x.startswith("peak_above_db")]
    want = [peak_figure(f, b)[0] for b in bs]
    assert got == pytest.approx(want[::-1] if flip else want, abs=1e-4)
    assert all("e" not in x.split(" = ")[1] for x in lines)


# -- the command line -------------------------------------------------------------------------
def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "douprim.measure.acfit", *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=60)


def test_command_line_prints_the_five_figures(tmp_path):
    f = grid()
    p = run_cli(write_record(tmp_path / "h.txt", f, {"h": damped(f, 2.0, p=500e3)}))
    assert p.returncode == 0, p.stderr
    got = dict(line.split(" = ") for line in p.stdout.splitlines())
    assert list(got) == ["fu_khz", "phase_fu_deg", "mag_dev_db", "mag_dev_hz", "lf_pole_hz"]
    fu = hand_fu(FU, lambda x: pole(x, 500e3) * x / (x - 2j))
    assert float(got["fu_khz"]) == pytest.approx(fu / 1e3, abs=2e-4)
    assert float(got["mag_dev_db"]) == pytest.approx(-hand_dev(FU, lambda x: pole(x, 500e3), 2e6), abs=0.01)
    assert got["mag_dev_hz"] == "2000000.0" and float(got["lf_pole_hz"]) == pytest.approx(2.0, rel=0.03)
    assert all("e" not in v for v in got.values())


# -- 11. one ngspice run ----------------------------------------------------------------------
def test_an_ngspice_integrator_with_one_pole(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: this check cannot run"
    fu0, f1, p = 40e3, 2.0, 500e3
    c1, c2, r2 = 1e-9, 1e-12, 1e3
    gm, r1, c2 = 2 * math.pi * fu0 * c1, 1 / (2 * math.pi * f1 * c1), 1 / (2 * math.pi * p * r2)
    (tmp_path / "ac.sp").write_text(f"""\
* acfit test: an ideal integrator with a damping pole and one pole, H = i(vout)/iin
* ideal elements: Iin (AC 1 A into a), C1 and R1 on a (fu0 = gm/(2 pi C1), f1 = 1/(2 pi R1 C1)),
* G1 (gm v(a) into b), R2 || C2 on b (pole 1/(2 pi R2 C2)), G2 (v(b)/R2 into vout), Vout (0 V sense)
Iin 0 a dc 0 ac 1
C1 a 0 {c1!r}
R1 a 0 {r1!r}
G1 0 b a 0 {gm!r}
R2 b 0 {r2!r}
C2 b 0 {c2!r}
G2 0 c b 0 {1 / r2!r}
Vout c 0 dc 0
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 20 100 10meg
let h = i(vout)
wrdata h.txt h v(a)
.endc
.end
""")
    run = subprocess.run([ngspice, "-b", "ac.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    rec = tmp_path / "h.txt"
    assert rec.read_text().split("\n")[0].split() == ["frequency", "h", "h", "v(a)", "v(a)"]
    f, h = read_record(rec)
    assert len(f) == 101
    b = lambda x: pole(x, p) * x / (x - 1j * f1)       # noqa: E731   H = fu0/(j f) B
    assert np.allclose(h, ideal(f, fu0) * b(f), rtol=1e-6)
    p_cli = run_cli(rec)
    assert p_cli.returncode == 0, p_cli.stderr
    got = {k: float(v) for k, v in (line.split(" = ") for line in p_cli.stdout.splitlines())}
    fu = hand_fu(fu0, b)
    assert got["fu_khz"] == pytest.approx(fu / 1e3, abs=2e-4)
    assert got["phase_fu_deg"] == pytest.approx(
        -90 - math.degrees(math.atan(fu / p)) + math.degrees(math.atan(f1 / fu)), abs=0.05)
    assert got["mag_dev_db"] == pytest.approx(-hand_dev(fu0, b, 2e6), abs=0.01)
    assert got["mag_dev_hz"] == 2e6
    assert got["lf_pole_hz"] == pytest.approx(f1, rel=0.03)
    # ngspice's last frequency of `dec 20 100 10meg` covers 10 MHz; |H| falls below the line
    p_cli = run_cli(rec, "--peak")
    assert p_cli.returncode == 0, p_cli.stderr
    got = {k: float(v) for k, v in (line.split(" = ") for line in p_cli.stdout.splitlines())}
    assert got["peak_above_db"] == pytest.approx(hand_dev(fu0, b, 2e6), abs=0.01)
    assert got["peak_above_hz"] == 2e6


def test_a_record_without_singlescale_reads_and_a_repeated_frequency_that_differs_fails(tmp_path):
    # ngspice 45 without wr_singlescale: `frequency h h frequency v(a) v(a)`
    f = grid()
    head = " frequency h h frequency v(a) v(a)\n"
    rows = "".join(f" {x:.8e} {1e3 / x:.8e} 0 {x:.8e} 1 0\n" for x in f)
    got_f, got_h = read_record(_text(tmp_path / "nos.txt", head + rows), "v(a)")
    assert np.allclose(got_f, f, rtol=1e-8) and np.allclose(got_h, 1.0)
    bad = rows.replace(f" {f[5]:.8e} 1 0", f" {f[5] * 1.001:.8e} 1 0", 1)
    with pytest.raises(AcFitError, match="line 7: the frequency of column 3"):
        read_record(_text(tmp_path / "bad.txt", head + bad), "v(a)")


def _text(path, text):
    path.write_text(text)
    return path
