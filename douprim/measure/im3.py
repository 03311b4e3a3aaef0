"""Two-tone third-order intermodulation (IM3) from a transient record of the output current.

Method (architecture, section 6, row im3): the record is ngspice's `wrdata` of the output
current over a window after settling: whitespace-separated numbers, no header line, time in
the first column and the current in a chosen column (default the second; wrdata writes a
`time value` pair per vector, so the second vector's value is column 3).

- The record is uniformly sampled: every step equals the mean step within 1e-6 of it (the
  bench uses `linearize` or a fixed step; with ngspice's default 9 digits a decimal grid
  such as 10 ns is written exactly, another grid needs `set numdgt=15`).
- It spans a whole number k >= 1 of the common period T = 1/gcd(f1, f2) (f1, f2 whole Hz;
  100 and 105 kHz give T = 200 us): either N samples with t_last - t_first = k T - dt, or
  N + 1 samples with both ends, t_last - t_first = k T, whose last sample is dropped. The
  length must match within 1e-2 of a step, else the record is not a whole number of periods.
- The FFT takes at most 20,000 points (architecture, section 8), counted after the
  both-ends form's last sample is dropped (10 ns over 200 us: 20,001 rows, 20,000 points).
- Rectangular window (none), numpy rfft; a frequency f sits on bin f N dt, which must be an
  integer within 1e-6 and below N/2. The amplitude of bin k is 2 |X[k]| / N.
- Tones a100 (f1), a105 (f2); products p95 (2 f1 - f2), p110 (2 f2 - f1). The names are those
  of the default frequencies; with other --f1/--f2 they keep their roles.
- IM3 = 20 log10(max(p95, p110) / min(a100, a105)) in dBc: the worse product against the
  weaker tone (on a tie, the one at the lower frequency is named).

Guards (the swapped-bins second opinion of architecture, section 6): both tones must be
non-zero and finite; they must be the two largest lines of the spectrum apart from DC
(bin 0), else the check fails and names the bins of the largest lines (tones placed on the
product bins fail here); and the weaker tone must stand at least 20 dB above the stronger
product. A product below 1e-12 of the weaker tone (a linear record: rfft rounding only) is
clamped to that floor, so the figure is at least -240 dBc and never -inf; the printed
p95/p110 are the unclamped amplitudes.

Run so far: the tests' synthetic records (numpy), and one ngspice 45 record of an ideal
behavioural cubic y = x + 0.01 x^3 (10,001 rows of 20 ns from 1 ms, written by wrdata after
linearize; -42.69 dBc against the hand value -42.69) outside the repository. Not yet run on
a bench of the core or the block.

Command line (a bench's post script):

    python3 -m douprim.measure.im3 FILE [--f1 HZ] [--f2 HZ] [--column N]

prints `name = value` lines (frequencies, samples, periods, step, the four amplitudes) and
last `im3_dbc = <value>`; on a missing, garbled or unfit record it prints the reason to
stderr, exits 1 and prints no figure.
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

MAX_POINTS = 20_000         # architecture, section 8
STEP_TOL = 1e-6             # relative to the step
LENGTH_TOL = 1e-2           # of a step
BIN_TOL = 1e-6              # of a bin
GUARD_DB = 20.0             # weaker tone over the stronger product, at least
FLOOR = 1e-12               # product floor relative to the weaker tone


class Im3Error(ValueError):
    """The record or the frequencies cannot give an IM3 figure."""


def read_record(path, column: int = 1) -> tuple[np.ndarray, np.ndarray]:
    """(time, value) from a wrdata file: time is column 0, the value column `column` (0-based).

    Blank lines are skipped; a missing or empty file, a non-numeric field, rows of unequal
    length, fewer than 2 columns or a column out of range fail with Im3Error."""
    path = Path(path)
    if isinstance(column, bool) or not isinstance(column, int) or column < 1:
        raise Im3Error(f"column {column!r} is not a value column (1 or more; column 0 is time)")
    try:
        text = path.read_text()
    except OSError as exc:
        raise Im3Error(f"cannot read the record {path}: {exc.strerror or exc}") from None
    rows, width = [], None
    for no, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise Im3Error(f"{path}, line {no}: {line.strip()[:60]!r} is not a row of numbers "
                           "(wrdata without wr_vecnames writes no header)") from None
        if width is None:
            width = len(row)
        elif len(row) != width:
            raise Im3Error(f"{path}, line {no}: {len(row)} fields, the first row has {width}")
        rows.append(row)
    if not rows:
        raise Im3Error(f"the record {path} is empty")
    if width < 2:
        raise Im3Error(f"the record {path} has {width} column; time and a value need 2")
    if column >= width:
        raise Im3Error(f"the record {path} has columns 0-{width - 1}; no column {column}")
    data = np.array(rows)
    return data[:, 0], data[:, column]


def _whole_hz(name: str, f) -> int:
    try:
        f = float(f)
    except (TypeError, ValueError):
        raise Im3Error(f"{name} = {f!r} is not a number") from None
    if not (math.isfinite(f) and f > 0 and f.is_integer()):
        raise Im3Error(f"{name} = {f!r} Hz is not a positive whole number of Hz")
    return int(f)


def _length(t: np.ndarray, period: float) -> tuple[int, float, int]:
    """(samples used, step, periods) after the step and whole-period checks."""
    n = len(t)
    steps = np.diff(t)
    span = float(t[-1] - t[0])
    dt = span / (n - 1)
    if not np.all(steps > 0):
        raise Im3Error("the time axis does not rise at every sample")
    worst = float(np.max(np.abs(steps - dt)))
    if worst > STEP_TOL * dt:
        i = int(np.argmax(np.abs(steps - dt)))
        raise Im3Error(f"the record is not uniformly sampled: step {steps[i]:.9g} s at sample {i} "
                       f"against the mean {dt:.9g} s (tolerance {STEP_TOL:g} of a step; use "
                       "linearize or a fixed step, and `set numdgt=15` for a grid ngspice's "
                       "default digits do not write exactly)")
    for used, length in ((n, n * dt), (n - 1, span)):          # N samples, or N + 1 with both ends
        k = round(length / period)
        if k >= 1 and abs(length - k * period) <= LENGTH_TOL * dt:
            return used, dt, k
    raise Im3Error(f"the record is not a whole number of periods of {period:.9g} s: {n} samples "
                   f"of {dt:.9g} s span {n * dt:.9g} s ({n * dt / period:.6f} periods), or "
                   f"{span:.9g} s with both ends ({span / period:.6f} periods); at least one "
                   "whole period is needed")


def im3(t, x, f1: float = 100e3, f2: float = 105e3) -> dict:
    """IM3 of a two-tone record (module docstring): a dict with f1, f2, n (samples used),
    dt, periods, bins, a100, a105, p95, p110, ref_hz (weaker tone), worst_hz (worse
    product) and im3_dbc. Raises Im3Error on a record or frequencies that cannot give it."""
    i1, i2 = _whole_hz("f1", f1), _whole_hz("f2", f2)
    if not i1 < i2 < 2 * i1:
        raise Im3Error(f"tones f1 = {i1} Hz and f2 = {i2} Hz need f1 < f2 < 2 f1 (products "
                       "2 f1 - f2 > 0 and 2 f2 - f1 distinct from the tones)")
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or len(t) < 2:
        raise Im3Error("time and value must be two equal rows of at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise Im3Error("a time or value sample is not a finite number")
    period = 1.0 / math.gcd(i1, i2)
    n, dt, k = _length(t, period)
    if n > MAX_POINTS:
        raise Im3Error(f"the record gives the FFT {n} points, more than {MAX_POINTS} "
                       "(architecture, section 8)")
    freqs = {"a100": i1, "a105": i2, "p95": 2 * i1 - i2, "p110": 2 * i2 - i1}
    bins = {}
    for name, f in freqs.items():
        b = f * n * dt
        if abs(b - round(b)) > BIN_TOL:
            raise Im3Error(f"{f} Hz falls on bin {b:.9f}, not an integer within {BIN_TOL:g}")
        if not 0 < round(b) < n / 2:
            raise Im3Error(f"{f} Hz falls on bin {round(b)}, not below Nyquist ({n} samples)")
        bins[name] = int(round(b))
    amp = 2.0 * np.abs(np.fft.rfft(x[:n])) / n
    got = {name: float(amp[b]) for name, b in bins.items()}
    tone_lo = min(got["a100"], got["a105"])
    if not (math.isfinite(tone_lo) and tone_lo > 0):
        raise Im3Error(f"a tone has no amplitude (a100 = {got['a100']:g}, a105 = {got['a105']:g})")
    other = amp.copy()
    other[[0, bins["a100"], bins["a105"]]] = 0.0
    if np.max(other) >= tone_lo:
        top = sorted(np.argsort(amp[1:], kind="stable")[::-1][:2] + 1)
        where = " and ".join(f"bin {b} ({b / (n * dt) / 1e3:g} kHz, {amp[b]:.4g})" for b in top)
        raise Im3Error(f"the two largest lines apart from DC are {where}, not the tones at bins "
                       f"{bins['a100']} ({i1 / 1e3:g} kHz) and {bins['a105']} ({i2 / 1e3:g} kHz): "
                       "tones and products swapped, or a line above a tone")
    prod_hi = max(got["p95"], got["p110"])
    if prod_hi > 0 and 20 * math.log10(tone_lo / prod_hi) < GUARD_DB:
        raise Im3Error(f"the stronger product ({prod_hi:.4g}) is only "
                       f"{20 * math.log10(tone_lo / prod_hi):.2f} dB below the weaker tone "
                       f"({tone_lo:.4g}); at least {GUARD_DB:g} dB is needed")
    ref = "a100" if got["a100"] <= got["a105"] else "a105"
    worst = "p95" if got["p95"] >= got["p110"] else "p110"
    dbc = 20 * math.log10(max(prod_hi, FLOOR * tone_lo) / tone_lo)
    return {"f1": i1, "f2": i2, "n": n, "dt": dt, "periods": k, "bins": bins, **got,
            "ref_hz": freqs[ref], "worst_hz": freqs[worst], "im3_dbc": dbc}


def report_lines(r: dict) -> list[str]:
    """The command line's `name = value` lines, `im3_dbc` last."""
    return [f"f1_hz = {r['f1']}", f"f2_hz = {r['f2']}", f"n = {r['n']}", f"periods = {r['periods']}",
            f"dt_s = {r['dt']:.9e}", *(f"{k} = {r[k]:.9e}" for k in ("a100", "a105", "p95", "p110")),
            f"ref_tone_hz = {r['ref_hz']}", f"worst_product_hz = {r['worst_hz']}",
            f"im3_dbc = {r['im3_dbc']:.4f}"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("file", type=Path, help="the wrdata record (time, value columns)")
    ap.add_argument("--f1", default="100000", help="lower tone, whole Hz (default 100000)")
    ap.add_argument("--f2", default="105000", help="upper tone, whole Hz (default 105000)")
    ap.add_argument("--column", default="1", help="value column, 0-based (default 1; time is 0)")
    args = ap.parse_args(argv)
    try:
        try:
            column = int(args.column)
        except ValueError:
            raise Im3Error(f"--column {args.column!r} is not a whole number") from None
        t, x = read_record(args.file, column)
        lines = report_lines(im3(t, x, args.f1, args.f2))
    except Im3Error as exc:
        print(f"douprim.measure.im3: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
