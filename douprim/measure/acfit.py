# ---------------------------------------------------------------------------
# acfit.py        AC figures of the integrator's current transfer
# ---------------------------------------------------------------------------
"""The integrator's AC figures from a record of its current transfer H = iout/iin.

Rows (specification table): fu, the integrator unity-gain frequency, the AC unity crossing
of |H| (28-52 kHz); mag_dev, the largest deviation, 10 kHz to 2 MHz, from the ideal
-20 dB/decade line through the measured unity-gain point (max 1.0 dB). Ideally
H = f_u/(j f), phase -90 degrees.

The record is ngspice's `wrdata FILE h` of an AC analysis after `set wr_vecnames` and
`set wr_singlescale`: a header line ` frequency  h  h` and rows `frequency re im`. A complex
vector is two adjacent columns of the same name, real then imaginary; several vectors may be
written (`wrdata f h v(a)`: `frequency h h v(a) v(a)`); without wr_singlescale ngspice 45
writes the frequency again before each vector (`frequency h h frequency v(a) v(a)`), and every
such column must equal column 0 (relative 1e-9) in each row. Blank lines are skipped.

Method:
- unity: the first frequency where |h| falls through 1 (|h| > 1 at the point before, <= 1 at
  the point), by linear interpolation of ln|h| against ln f between the two points (exact for
  an ideal integrator). |h| must be above 1 at the first point and must reach 1 in the record.
  The phase at f_u is arg h unwrapped along the record (numpy.unwrap from the principal value
  at the first point; it assumes less than 180 degrees between neighbouring points),
  interpolated linearly in ln f at f_u.
- deviation: dev(f) = 20 log10(|h(f)| f / f_u) at every point strictly inside [lo, hi] and
  at lo and hi themselves (|h| interpolated log-log there; 2 MHz is not a point of a
  20-a-decade grid from 100 Hz). The figure is the dev of largest absolute value (the lowest
  frequency on a tie), signed, with its frequency; mag_dev is its absolute value. The record
  must cover [lo, hi]; an end within 1e-6 (relative) of lo or hi counts (ngspice's last
  frequency of a sweep may round below the stop) and is extrapolated on its end segment.
- peak_above: the project's figure ac.peak_above_db, the largest rise of |H| over the same
  line from 2 to 10 MHz. It is max dev(f), signed, over the record's points strictly inside
  [lo, hi] and at lo and hi themselves, with ends, interpolation and cover exactly as for
  deviation (lowest frequency on a tie). It is negative when H stays below the line, and a
  peak beyond hi counts only through the interpolated value at hi. fit() leaves it out, so a
  record that stops at 2 MHz still gives fit()'s figures; the caller asks for it.
- lf_pole: the low-frequency (damping) pole of H ~ K/(s + 2 pi f1), K > 0. For that form
  1/H = (s + 2 pi f1)/K, so f Re(1/H) / Im(1/H) = f1 at every frequency, whatever f1 is; with
  the high-frequency poles (fh) it becomes (f1 - f^2/fh)/(1 + f1/fh). The points f <= fmax
  (1 kHz) are fitted by least squares to y = f1 - c f^2 (c a fit parameter, not a figure), so
  f1 is exact for one damping pole and low by the factor 1/(1 + f1/fh) otherwise (0.2% for
  f1 = 600 Hz under a 300 kHz pole). A right-half-plane pole (negative damping) gives f1 < 0.
  It needs at least 3 points, and arg H between -180 and 0 degrees at each (Im(1/H) > 0): an
  inverted or non-integrating record fails. An earlier form of this fit (the excess phase in
  its small-angle form) held only for |f1| under a fifth of the first frequency; the core's
  own damping pole turned out near 600 Hz (core AC study), which it refused.

Run so far: the tests' synthetic records (numpy, written in the wrdata format), and one
ngspice 45 run of an ideal behavioural integrator with a damping pole and one pole
(G sources, capacitors and resistors; AC dec 20 100 10meg), against the hand values, in the
tests; and the core AC study's records of the two cores on the bias cell at all seven corners
(core AC document). Not yet run on a bench of the block. peak_above so far only by the
tests: the synthetic records and the same ngspice run (whose last frequency covers 10 MHz);
not yet on the core AC study's records.

Command line (a bench's post script):

    python3 -m douprim.measure.acfit FILE [FILE ...] [--name h] [--peak]

prints, for each file in order, `fu_khz`, `phase_fu_deg`, `mag_dev_db`, `mag_dev_hz` and
`lf_pole_hz` as `name = number` lines, and with several files last `mag_dev_worst_db`, the
largest mag_dev_db of them (the first file on a tie). With --peak each file's lines go on with
`peak_above_db` and `peak_above_hz`, and a record that does not reach 10 MHz (within 1e-6)
fails. Numbers are fixed-point, never with an exponent: fu_khz to 0.1 Hz (4 decimals of kHz),
phase_fu_deg 3 decimals, mag_dev_db and mag_dev_worst_db 4 decimals, mag_dev_hz 1 decimal,
lf_pole_hz and peak_above_db 4 decimals (signed), peak_above_hz 1 decimal. On a missing,
garbled or unfit record it prints one line to stderr, exits 1 and prints no figure.
"""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from douprim.measure import finite

LO_HZ, HI_HZ = 10e3, 2e6              # the mag_dev window (row mag_dev)
PEAK_LO_HZ, PEAK_HI_HZ = 2e6, 10e6    # the ac.peak_above_db window
FMAX_HZ = 1e3                         # the damping-pole fit uses the points at or below this
COVER_TOL = 1e-6                      # relative: a record end this close to lo or hi covers it
MIN_ROWS = 3
FREQ_TOL = 1e-9                       # relative: a repeated frequency column against column 0


class AcFitError(ValueError):
    """The record cannot give an AC figure."""


def read_record(path, name: str = "h") -> tuple[np.ndarray, np.ndarray]:
    """(frequency, complex h) from a wrdata record with wr_vecnames (module docstring).

    Fails with AcFitError naming the file (and the line) on a missing or unreadable file, an
    empty one, a header whose first name is not `frequency`, the vector absent or not exactly
    two adjacent columns, a row with the wrong number of fields, a non-numeric or non-finite
    field, a frequency that is not positive or does not rise, or fewer than 3 rows."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        why = exc.strerror if isinstance(exc, OSError) and exc.strerror else exc
        raise AcFitError(f"cannot read the record {path}: {why}") from None
    lines = [(no, line.split()) for no, line in enumerate(text.splitlines(), 1) if line.split()]
    if not lines:
        raise AcFitError(f"the record {path} is empty")
    hno, names = lines[0]
    if names[0] != "frequency":
        raise AcFitError(f"{path}, line {hno}: the header's first name is {names[0][:40]!r}, "
                         "not 'frequency' (an AC record by wrdata after set wr_vecnames)")
    cols = [i for i, n in enumerate(names) if n == name]
    if not cols:
        raise AcFitError(f"{path}, line {hno}: no vector {name!r} in the header "
                         f"({' '.join(names)[:80]})")
    if len(cols) != 2 or cols[1] != cols[0] + 1:
        raise AcFitError(f"{path}, line {hno}: vector {name!r} is in columns "
                         f"{', '.join(map(str, cols))}, not exactly two adjacent columns "
                         "(real, imaginary)")
    freq_cols = [i for i, n in enumerate(names) if n == "frequency" and i > 0]
    rows, prev = [], None
    for no, fields in lines[1:]:
        if len(fields) != len(names):
            raise AcFitError(f"{path}, line {no}: {len(fields)} fields, the header has {len(names)}")
        row = [finite(f"{path}, line {no}, column {k}", s, AcFitError) for k, s in enumerate(fields)]
        off = [k for k in freq_cols if abs(row[k] - row[0]) > FREQ_TOL * abs(row[0])]
        if off:
            raise AcFitError(f"{path}, line {no}: the frequency of column {off[0]} ({fields[off[0]]}) is not "
                             f"column 0's ({fields[0]})")
        if row[0] <= 0:
            raise AcFitError(f"{path}, line {no}: frequency {fields[0]} is not positive")
        if prev is not None and row[0] <= prev[1]:
            raise AcFitError(f"{path}, line {no}: frequency {fields[0]} does not rise from "
                             f"{prev[1]:.9g} (line {prev[0]}); the record is not sorted")
        prev = (no, row[0])
        rows.append(row)
    if len(rows) < MIN_ROWS:
        raise AcFitError(f"the record {path} has {len(rows)} rows; at least {MIN_ROWS} are needed")
    data = np.array(rows)
    return data[:, 0], data[:, cols[0]] + 1j * data[:, cols[1]]


def _check(f, h) -> tuple[np.ndarray, np.ndarray]:
    """f, h as float and complex rows of equal length, >= 3 points, finite, f positive and
    strictly rising, |h| > 0 (its logarithm is taken)."""
    try:
        f = np.asarray(f, dtype=float)
        h = np.asarray(h, dtype=complex)
    except (TypeError, ValueError):
        raise AcFitError("frequency and h must be rows of numbers") from None
    if f.ndim != 1 or f.shape != h.shape or len(f) < MIN_ROWS:
        raise AcFitError(f"frequency and h must be two equal rows of at least {MIN_ROWS} points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise AcFitError("a frequency or a value of h is not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise AcFitError("the frequencies are not positive and strictly rising")
    if np.any(np.abs(h) == 0):
        i = int(np.argmin(np.abs(h)))
        raise AcFitError(f"|h| is 0 at {f[i]:.9g} Hz")
    return f, h


def _positive(what: str, x) -> float:
    x = finite(what, x, AcFitError)
    if x <= 0:
        raise AcFitError(f"{what} = {x!r} is not positive")
    return x


def _log_mag_at(f: np.ndarray, h: np.ndarray, x: float) -> float:
    """ln|h| at x, linear in ln f on the segment holding x (the end segment beyond an end)."""
    lf, lm = np.log(f), np.log(np.abs(h))
    j = int(np.clip(np.searchsorted(f, x), 1, len(f) - 1))
    return float(lm[j - 1] + (math.log(x) - lf[j - 1]) * (lm[j] - lm[j - 1]) / (lf[j] - lf[j - 1]))


def phase(h) -> np.ndarray:
    """arg h in radians, unwrapped along the record from the principal value at its first point."""
    return np.unwrap(np.angle(np.asarray(h, dtype=complex)))


def unity(f, h) -> tuple[float, float]:
    """(f_u in Hz, phase at f_u in degrees): the first fall of |h| through 1 (module docstring)."""
    f, h = _check(f, h)
    mag = np.abs(h)
    if not mag[0] > 1:
        raise AcFitError(f"|h| = {mag[0]:.6g} at the first point ({f[0]:.9g} Hz) is not above 1: "
                         "no fall through 1 in the record")
    below = np.nonzero(mag <= 1)[0]
    if len(below) == 0:
        raise AcFitError(f"|h| never falls to 1 in the record ({mag[-1]:.6g} at its last point, "
                         f"{f[-1]:.9g} Hz)")
    i = int(below[0])
    x0, x1 = math.log(f[i - 1]), math.log(f[i])
    y0, y1 = math.log(mag[i - 1]), math.log(mag[i])
    t = y0 / (y0 - y1)
    lfu = x0 + t * (x1 - x0)
    ph = phase(h)
    ph_fu = ph[i - 1] + (lfu - x0) / (x1 - x0) * (ph[i] - ph[i - 1])
    return math.exp(lfu), math.degrees(ph_fu)


def _line_dev(f, h, fu: float, lo: float, hi: float) -> tuple[np.ndarray, np.ndarray]:
    """(frequencies, dev in dB): 20 log10(|h| f / fu) at the record's points strictly inside
    [lo, hi] and at lo and hi, |h| interpolated log-log there; the record must cover [lo, hi]."""
    f, h = _check(f, h)
    fu, lo, hi = _positive("fu", fu), _positive("lo", lo), _positive("hi", hi)
    if not lo < hi:
        raise AcFitError(f"the window {lo:.9g}-{hi:.9g} Hz is empty")
    if f[0] > lo * (1 + COVER_TOL) or f[-1] < hi * (1 - COVER_TOL):
        raise AcFitError(f"the record ({f[0]:.9g}-{f[-1]:.9g} Hz) does not cover the window "
                         f"{lo:.9g}-{hi:.9g} Hz")
    inside = (f > lo) & (f < hi)
    at = np.concatenate(([lo], f[inside], [hi]))
    lmag = np.concatenate(([_log_mag_at(f, h, lo)], np.log(np.abs(h[inside])), [_log_mag_at(f, h, hi)]))
    return at, 20.0 / math.log(10) * (lmag + np.log(at) - math.log(fu))


def deviation(f, h, fu: float, lo: float = LO_HZ, hi: float = HI_HZ) -> tuple[float, float]:
    """(dev in dB, signed, and its frequency in Hz): the largest |20 log10(|h| f / fu)| over
    the record's points inside [lo, hi] and at lo and hi (module docstring)."""
    at, dev = _line_dev(f, h, fu, lo, hi)
    k = int(np.argmax(np.abs(dev)))
    return float(dev[k]), float(at[k])


def peak_above(f, h, fu: float, lo: float = PEAK_LO_HZ, hi: float = PEAK_HI_HZ) -> tuple[float, float]:
    """(ac.peak_above_db, signed, and its frequency in Hz): the largest 20 log10(|h| f / fu)
    over the record's points inside [lo, hi] and at lo and hi (module docstring)."""
    at, dev = _line_dev(f, h, fu, lo, hi)
    k = int(np.argmax(dev))
    return float(dev[k]), float(at[k])


def lf_pole(f, h, fmax: float = FMAX_HZ) -> float:
    """f1 in Hz, signed: the damping pole from f Re(1/H)/Im(1/H) at f <= fmax (module docstring)."""
    f, h = _check(f, h)
    fmax = _positive("fmax", fmax)
    use = f <= fmax
    n = int(np.count_nonzero(use))
    if n < MIN_ROWS:
        raise AcFitError(f"{n} points at or below {fmax:.9g} Hz; the damping-pole fit needs "
                         f"at least {MIN_ROWS}")
    fx = f[use]
    inv = 1.0 / h[use]
    bad = np.nonzero(inv.imag <= 0)[0]
    if len(bad):
        k = int(bad[0])
        raise AcFitError(f"arg H is {math.degrees(-math.atan2(inv.imag[k], inv.real[k])):.2f} degrees at "
                         f"{fx[k]:.9g} Hz, not between -180 and 0: not an integrator's low-frequency "
                         "response (an inverted or non-integrating record)")
    y = fx * inv.real / inv.imag
    a = np.column_stack((np.ones_like(fx), -fx ** 2))
    (f1, _c), *_ = np.linalg.lstsq(a, y, rcond=None)
    return float(f1)


def fit(f, h) -> dict:
    """All figures of a record: fu_hz, phase_deg (at fu), dev_db (signed), dev_hz,
    mag_dev_db (|dev_db|) and f1_hz."""
    fu, ph = unity(f, h)
    dev, at = deviation(f, h, fu)
    return {"fu_hz": fu, "phase_deg": ph, "dev_db": dev, "dev_hz": at,
            "mag_dev_db": abs(dev), "f1_hz": lf_pole(f, h)}


def largest(figs: list) -> dict:
    """The figures with the largest mag_dev_db (the first on a tie)."""
    figs = list(figs)
    if not figs:
        raise AcFitError("no records to pick the largest deviation from")
    values = []
    for k, fig in enumerate(figs):
        if not isinstance(fig, dict) or "mag_dev_db" not in fig:
            raise AcFitError(f"record {k}: no mag_dev_db figure")
        values.append(finite(f"record {k}: mag_dev_db", fig["mag_dev_db"], AcFitError))
    return figs[int(np.argmax(values))]


def report_lines(fig: dict, peak: tuple[float, float] | None = None) -> list[str]:
    """One record's `name = number` lines (module docstring); peak_above's (db, hz) adds
    `peak_above_db` and `peak_above_hz`."""
    lines = [f"fu_khz = {fig['fu_hz'] / 1e3:.4f}", f"phase_fu_deg = {fig['phase_deg']:.3f}",
             f"mag_dev_db = {fig['mag_dev_db']:.4f}", f"mag_dev_hz = {fig['dev_hz']:.1f}",
             f"lf_pole_hz = {fig['f1_hz']:.4f}"]
    if peak is None:
        return lines
    db, hz = peak
    return lines + [f"peak_above_db = {finite('peak_above_db', db, AcFitError):.4f}",
                    f"peak_above_hz = {finite('peak_above_hz', hz, AcFitError):.1f}"]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("files", nargs="+", type=Path, help="wrdata records of the AC analysis")
    ap.add_argument("--name", default="h", help="the vector of H in the records (default h)")
    ap.add_argument("--peak", action="store_true",
                    help="also print peak_above_db and peak_above_hz (2-10 MHz) for each record")
    args = ap.parse_args(argv)
    try:
        figs, lines = [], []
        for path in args.files:
            f, h = read_record(path, args.name)
            fig = fit(f, h)
            peak = None
            if args.peak:
                try:
                    peak = peak_above(f, h, fig["fu_hz"])
                except AcFitError as exc:
                    raise AcFitError(f"{path}: {exc}") from None
            figs.append(fig)
            lines += report_lines(fig, peak)
        if len(figs) > 1:
            lines.append(f"mag_dev_worst_db = {largest(figs)['mag_dev_db']:.4f}")
    except AcFitError as exc:
        print(f"douprim.measure.acfit: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
