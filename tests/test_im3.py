"""The IM3 FFT script: synthetic two-tone records of known IM3, the swapped-bins second
opinion (architecture, section 6), the record's limits on each side and garbled files."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from douprim.measure.im3 import Im3Error, im3, read_record

ROOT = Path(__file__).resolve().parent.parent
F1, F2, T = 100e3, 105e3, 200e-6


def tones(spec: dict, n: int = 20_000, dt: float = 10e-9, both_ends: bool = False):
    """(t, x): cosines {frequency: amplitude} on n samples of dt (n + 1 with both_ends)."""
    t = np.arange(n + 1 if both_ends else n) * dt
    return t, sum(a * np.cos(2 * np.pi * f * t) for f, a in spec.items())


def cubic(a1_amp, a2_amp, a1=1.0, a3=0.01, **kw):
    t, x = tones({F1: a1_amp, F2: a2_amp}, **kw)
    return t, a1 * x + a3 * x ** 3


def hand_im3(A1, A2, a1=1.0, a3=0.01):
    """y = a1 x + a3 x^3, x = A1 cos w1 t + A2 cos w2 t. The cube gives at w1
    a3 (3/4 A1^3 + 3/2 A1 A2^2), at 2 w1 - w2 (3/4) a3 A1^2 A2, at 2 w2 - w1 (3/4) a3 A1 A2^2.
    IM3 = worse product over the weaker fundamental."""
    t1 = a1 * A1 + a3 * (0.75 * A1 ** 3 + 1.5 * A1 * A2 ** 2)
    t2 = a1 * A2 + a3 * (0.75 * A2 ** 3 + 1.5 * A2 * A1 ** 2)
    p95, p110 = 0.75 * a3 * A1 ** 2 * A2, 0.75 * a3 * A1 * A2 ** 2
    return 20 * math.log10(max(p95, p110) / min(t1, t2)), (t1, t2, p95, p110)


def test_equal_tones_through_a_cubic_match_the_hand_calculation():
    # A = 1: product (3/4) 0.01 = 0.0075, fundamental 1 + (9/4) 0.01 = 1.0225: -42.69 dBc
    r = im3(*cubic(1.0, 1.0))
    assert r["n"] == 20_000 and r["periods"] == 1
    assert r["im3_dbc"] == pytest.approx(20 * math.log10(0.0075 / 1.0225), abs=0.1)
    assert r["im3_dbc"] == pytest.approx(hand_im3(1.0, 1.0)[0], abs=0.1)


@pytest.mark.parametrize("A1, A2, ref, worst", [(1.0, 0.5, 105e3, 95e3), (0.5, 1.0, 100e3, 110e3)])
def test_unequal_tones_pick_the_worse_product_and_the_weaker_tone_in_either_order(A1, A2, ref, worst):
    r = im3(*cubic(A1, A2))
    want, (t1, t2, p95, p110) = hand_im3(A1, A2)
    assert r["im3_dbc"] == pytest.approx(want, abs=0.1)
    assert (r["a100"], r["a105"], r["p95"], r["p110"]) == pytest.approx((t1, t2, p95, p110), rel=1e-6)
    assert (r["ref_hz"], r["worst_hz"]) == (ref, worst)


def test_tones_on_the_product_bins_fail():
    with pytest.raises(Im3Error, match=r"largest lines .*bin 19 \(95 kHz.*bin 22 \(110 kHz"):
        im3(*tones({95e3: 1.0, 110e3: 1.0, F1: 0.01, F2: 0.01}))


def test_a_product_or_another_line_above_a_tone_fails():
    with pytest.raises(Im3Error, match="largest lines"):
        im3(*tones({F1: 1.0, F2: 0.1, 110e3: 0.2}))
    with pytest.raises(Im3Error, match=r"bin 40 \(200 kHz"):
        im3(*tones({F1: 1.0, F2: 0.1, 200e3: 0.2}))


@pytest.mark.parametrize("below_db, passes", [(19.9, False), (20.1, True)])
@pytest.mark.parametrize("product", [95e3, 110e3])
def test_the_20_db_guard_just_past_each_side(below_db, passes, product):
    rec = tones({F1: 1.0, F2: 2.0, product: 10 ** (-below_db / 20)})
    if passes:
        assert im3(*rec)["im3_dbc"] == pytest.approx(-below_db, abs=1e-6)
    else:
        with pytest.raises(Im3Error, match="only 19.90 dB below"):
            im3(*rec)


def test_a_linear_record_gives_the_floor_not_minus_infinity():
    r = im3(*tones({F1: 1.0, F2: 1.0}))
    assert r["im3_dbc"] == pytest.approx(-240.0)


def test_a_silent_record_fails():
    t = np.arange(20_000) * 10e-9
    with pytest.raises(Im3Error, match="no amplitude"):
        im3(t, np.zeros_like(t))


@pytest.mark.parametrize("spec", [{F1: 1.0}, {F2: 1.0}])
def test_a_single_tone_fails(spec):
    # the missing tone holds only rounding (about 1e-16): it is not a line above the rest
    with pytest.raises(Im3Error, match="largest lines|dB below"):
        im3(*tones(spec))


def test_non_finite_samples_fail():
    t, x = cubic(1.0, 1.0)
    x[5] = np.nan
    with pytest.raises(Im3Error, match="finite"):
        im3(t, x)


@pytest.mark.parametrize("n, dt", [(19_900, 10e-9),      # 199 us
                                   (10_002, 20e-9),      # two steps past one period
                                   (9_999, 20e-9),       # one step short (N form)
                                   (5_000, 20e-9)])      # half a period
def test_not_a_whole_number_of_periods_fails(n, dt):
    with pytest.raises(Im3Error, match="not a whole number of periods"):
        im3(*cubic(1.0, 1.0, n=n, dt=dt))


def test_two_periods_and_the_both_ends_form_give_the_same_figure():
    one = im3(*cubic(1.0, 1.0, n=10_000, dt=20e-9))
    two = im3(*cubic(1.0, 1.0, n=20_000, dt=20e-9))
    ends = im3(*cubic(1.0, 1.0, n=10_000, dt=20e-9, both_ends=True))
    assert two["periods"] == 2 and ends["n"] == 10_000 and ends["periods"] == 1
    assert two["im3_dbc"] == pytest.approx(one["im3_dbc"], abs=1e-9)
    assert ends["im3_dbc"] == pytest.approx(one["im3_dbc"], abs=1e-9)


def test_uneven_steps_fail():
    t, x = cubic(1.0, 1.0)
    t[1000:] += 1e-14                    # one step longer by 1e-6 of a step (10 ns) and a bit
    t[1000:] += 1e-17
    with pytest.raises(Im3Error, match="not uniformly sampled"):
        im3(t, x)
    t, x = cubic(1.0, 1.0)
    t[1000:] += 0.9e-14                  # just inside the tolerance
    assert im3(t, x)["periods"] == 1


def test_more_than_20000_points_fail():
    # one period in 20,001 steps: just past the limit; 10 ns with both ends (20,001 rows)
    # gives the FFT 20,000 points and passes
    with pytest.raises(Im3Error, match="20001 points, more than 20000"):
        im3(*cubic(1.0, 1.0, n=20_001, dt=T / 20_001))
    assert im3(*cubic(1.0, 1.0, both_ends=True))["n"] == 20_000
    with pytest.raises(Im3Error, match="40000 points"):
        im3(*cubic(1.0, 1.0, n=40_000, dt=5e-9))


def test_a_bin_off_the_integer_grid_fails():
    # 10,000 steps of 20 ns stretched by 0.005 of a step in all: within the length tolerance
    # (0.01 of a step) but 100 kHz lands 5e-6 off bin 20
    n, dt = 10_000, 20e-9 * (1 + 0.005 / 10_000)
    t, x = cubic(1.0, 1.0, n=n, dt=dt)
    with pytest.raises(Im3Error, match="not an integer"):
        im3(t, x)


@pytest.mark.parametrize("stretch, message", [(0.0004, None),                  # 8e-7 of a bin off
                                               (0.0006, "not an integer"),      # 1.2e-6 of a bin off
                                               (0.011, "not a whole number")])  # past 0.01 of a step
def test_length_and_bin_tolerances_on_each_side(stretch, message):
    n = 10_000
    t, x = cubic(1.0, 1.0, n=n, dt=20e-9 * (1 + stretch / n))
    if message is None:
        assert im3(t, x)["periods"] == 1
    else:
        with pytest.raises(Im3Error, match=message):
            im3(t, x)


@pytest.mark.parametrize("f1, f2, message", [(100000.5, 105e3, "whole number of Hz"),
                                              (0.0, 105e3, "whole number of Hz"),
                                              ("abc", 105e3, "not a number"),
                                              (105e3, 100e3, "f1 < f2"),
                                              (100e3, 210e3, "f1 < f2 < 2 f1")])
def test_bad_frequencies_fail(f1, f2, message):
    with pytest.raises(Im3Error, match=message):
        im3(*cubic(1.0, 1.0), f1=f1, f2=f2)


def test_bins_at_or_above_nyquist_fail():
    t, x = tones({F1: 1.0, F2: 1.0}, n=40, dt=5e-6)   # 200 us at 5 us: 100 kHz on bin 20 = N/2
    with pytest.raises(Im3Error, match="Nyquist"):
        im3(t, x)
    t, x = tones({F1: 1.0, F2: 1.0}, n=46, dt=200e-6 / 46)   # 110 kHz on bin 22, below 23
    assert im3(t, x)["n"] == 46


# -- the wrdata file -------------------------------------------------------------------------
def write_pairs(path: Path, t, x, y):
    """As ngspice 45's wrdata writes two vectors (default digits): each number as '% .8e '
    (a sign place, a trailing space), time before each vector, e.g.
    ' 1.00000000e-08 -6.28313180e-06  1.00000000e-08 -6.59728263e-06 '."""
    path.write_text("".join("".join(f"{v: .8e} " for v in row) + "\n" for row in zip(t, x, t, y)))


def test_wrdata_pairs_parse_and_the_column_picks_the_vector(tmp_path):
    t, x = cubic(1.0, 1.0, n=10_000, dt=20e-9)
    _, y = cubic(1.0, 0.5, n=10_000, dt=20e-9)
    f = tmp_path / "rec.txt"
    write_pairs(f, t, x, y)
    assert f.read_text().startswith(" 0.00000000e+00  ")
    t1, x1 = read_record(f)
    t3, y3 = read_record(f, column=3)
    assert np.allclose(t1, t) and np.allclose(x1, x, atol=1e-8) and np.allclose(y3, y, atol=1e-8)
    assert im3(t1, x1)["im3_dbc"] == pytest.approx(hand_im3(1.0, 1.0)[0], abs=0.01)
    assert im3(t3, y3)["im3_dbc"] == pytest.approx(hand_im3(1.0, 0.5)[0], abs=0.01)


@pytest.mark.parametrize("text, column, message", [
    (None, 1, "cannot read"),
    ("", 1, "empty"),
    ("\n  \n", 1, "empty"),
    (" 0.0 1.0\n 1e-8 abc\n", 1, "line 2.*not a row of numbers"),
    ("time i(vout)\n 0.0 1.0\n", 1, "line 1.*header"),
    (" 0.0 1.0\n 1e-8 1.0 2.0\n", 1, "line 2: 3 fields"),
    (" 0.0\n 1e-8\n", 1, "need 2"),
    (" 0.0 1.0\n 1e-8 1.0\n", 2, "no column 2"),
    (" 0.0 1.0\n 1e-8 1.0\n", 0, "column 0 is time"),
])
def test_garbled_records_fail(tmp_path, text, column, message):
    f = tmp_path / "rec.txt"
    if text is not None:
        f.write_text(text)
    with pytest.raises(Im3Error, match=message):
        read_record(f, column)


# -- the command line ------------------------------------------------------------------------
def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "douprim.measure.im3", *map(str, args)],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=60)


def test_command_line_prints_the_figure_last(tmp_path):
    t, x = cubic(1.0, 1.0, n=10_000, dt=20e-9)
    f = tmp_path / "rec.txt"
    write_pairs(f, t, x, x)
    p = run_cli(f, "--column", "3")
    assert p.returncode == 0, p.stderr
    last = p.stdout.strip().splitlines()[-1]
    assert last.startswith("im3_dbc = ")
    assert float(last.split("=")[1]) == pytest.approx(hand_im3(1.0, 1.0)[0], abs=0.01)


@pytest.mark.parametrize("args", [("missing.txt",), ("REC", "--column", "x"), ("REC", "--f1", "100000.5"),
                                  ("SWAPPED",)])
def test_command_line_fails_without_a_figure(tmp_path, args):
    t, x = cubic(1.0, 1.0, n=10_000, dt=20e-9)
    write_pairs(tmp_path / "rec.txt", t, x, x)
    t, s = tones({95e3: 1.0, 110e3: 1.0, F1: 0.01, F2: 0.01}, n=10_000, dt=20e-9)
    write_pairs(tmp_path / "swapped.txt", t, s, s)
    names = {"REC": tmp_path / "rec.txt", "SWAPPED": tmp_path / "swapped.txt",
             "missing.txt": tmp_path / "missing.txt"}
    p = run_cli(*(names.get(a, a) for a in args))
    assert p.returncode == 1
    assert "im3_dbc" not in p.stdout and "douprim.measure.im3:" in p.stderr
