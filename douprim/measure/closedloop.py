# ---------------------------------------------------------------------------
# closedloop.py   a local loop's phase margin from closed-loop records
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from douprim.measure import acfit, finite

# A slope off 20 dB/decade by d at f_ref sets the asymptote off by about d/4.6 dB: at 1 dB/decade
# 0.22 dB of peaking, 1.3 deg of margin at 45 deg and 3.2 deg at 60 deg (synthetic loops, tried).
# A ringing tail's mean and its true final value both lie within its spread: at 1% of the step
# the overshoot is off by at most 1.2 points, 1.1 deg of margin at 45 deg.
SLOPE_DB_DEC = 20.0       # an inductance's slope
SLOPE_TOL_DB = 1.0        # dB/decade either side of it, at f_ref
END_DB = -3.0             # |Z| / (k f) at the record's last point, at most
TAIL_FRAC = 0.1           # the part of the record after the step that gives the final value
SETTLE_FRAC = 0.01        # the tail's variation, of the step, at most
EXCURSION_FRAC = 0.05     # an excursion past the final value counts above this part of the step
NO_STEP_REL = 1e-9        # a step at most this part of max |x| is no step
MIN_AC_POINTS = 3
MIN_STEP_POINTS = 30      # after the step
MIN_TAIL_POINTS = 3


class ClosedLoopError(ValueError):
    """A record, a figure or a margin that the two-pole relations cannot take."""


class Implied(NamedTuple):
    """A figure read back through the two-pole relations; at_least marks a lower bound."""
    value: float
    at_least: bool


def _positive(what: str, value) -> float:
    x = finite(what, value, ClosedLoopError)
    if x <= 0:
        raise ClosedLoopError(f"{what} = {x:g} is not positive")
    return x


# -- two-pole relations ----------------------------------------------------------------------
# T(s) = w0^2 / (s (s + 2 zeta w0)); u = (wc / w0)^2 = sqrt(1 + 4 zeta^4) - 2 zeta^2, written
# as 1 / (sqrt(1 + 4 zeta^4) + 2 zeta^2) so that it keeps its digits at large zeta
def _crossover_ratio(zeta: float) -> float:
    return 1.0 / math.sqrt(math.sqrt(1.0 + 4.0 * zeta ** 4) + 2.0 * zeta ** 2)


def pm_from_zeta(zeta) -> float:
    """Phase margin in degrees of the two-pole loop whose closed loop has damping zeta."""
    zeta = _positive("zeta", zeta)
    return math.degrees(math.atan(2.0 * zeta / _crossover_ratio(zeta)))


def zeta_from_pm(pm_deg) -> float:
    """Inverse of pm_from_zeta for 0 < pm_deg < 90. With tau = tan(pm)^2 / 2 and a = 2 zeta^2,
    tan(pm)^2 = 2 a (sqrt(1 + a^2) + a) solves to a = tau / sqrt(1 + 2 tau)."""
    pm = finite("pm_deg", pm_deg, ClosedLoopError)
    if not 0.0 < pm < 90.0:
        raise ClosedLoopError(f"pm_deg = {pm:g} is outside (0, 90): no two-pole loop has it")
    tau = math.tan(math.radians(pm)) ** 2 / 2.0
    return math.sqrt(tau / math.sqrt(1.0 + 2.0 * tau) / 2.0)


def overshoot_from_zeta(zeta) -> float:
    """Step overshoot of the closed loop, a fraction of the step (0 for zeta >= 1)."""
    zeta = _positive("zeta", zeta)
    if zeta >= 1.0:
        return 0.0
    return math.exp(-math.pi * zeta / math.sqrt(1.0 - zeta ** 2))


def zeta_from_overshoot(overshoot) -> Implied:
    """zeta of an overshoot in [0, 1); an overshoot of 0 gives the bound zeta >= 1."""
    os_ = finite("overshoot", overshoot, ClosedLoopError)
    if not 0.0 <= os_ < 1.0:
        raise ClosedLoopError(f"overshoot = {os_:g} is outside [0, 1): not a damped two-pole loop")
    if os_ == 0.0:
        return Implied(1.0, True)
    log = math.log(os_)
    return Implied(-log / math.sqrt(math.pi ** 2 + log ** 2), False)


def peaking_from_zeta(zeta) -> float:
    """Peaking in dB of the closed-loop low-pass 1 / (1 + 2 zeta x j - x^2); 0 from 1/sqrt(2)."""
    zeta = _positive("zeta", zeta)
    if zeta >= 1.0 / math.sqrt(2.0):
        return 0.0
    return -20.0 * math.log10(2.0 * zeta * math.sqrt(1.0 - zeta ** 2))


def zeta_from_peaking(peaking_db) -> Implied:
    """zeta of a peaking in dB (>= 0); 0 dB gives the bound zeta >= 1/sqrt(2)."""
    db = finite("peaking_db", peaking_db, ClosedLoopError)
    if db < 0.0:
        raise ClosedLoopError(f"peaking_db = {db:g} is below 0 dB: no closed-loop low-pass peaks below 1")
    if db == 0.0:
        return Implied(1.0 / math.sqrt(2.0), True)
    inv = 10.0 ** (-db / 20.0)                 # 2 zeta sqrt(1 - zeta^2), the root below 1/sqrt(2)
    return Implied(math.sqrt((1.0 - math.sqrt(1.0 - inv ** 2)) / 2.0), False)


def predict(fc_hz, pm_deg) -> dict:
    """What a loop-break crossover fc_hz and margin pm_deg predict for the closed loop:
    {zeta, f0_hz (natural), fd_hz (step ringing, None from zeta 1), f_peak_hz (peak of the
    low-pass and of |Z| / (k f), None from zeta 1/sqrt(2)), overshoot, peaking_db}."""
    fc = _positive("fc_hz", fc_hz)
    zeta = zeta_from_pm(pm_deg)
    f0 = fc / _crossover_ratio(zeta)
    return {"zeta": zeta, "f0_hz": f0,
            "fd_hz": f0 * math.sqrt(1.0 - zeta ** 2) if zeta < 1.0 else None,
            "f_peak_hz": f0 * math.sqrt(1.0 - 2.0 * zeta ** 2) if zeta < 1.0 / math.sqrt(2.0) else None,
            "overshoot": overshoot_from_zeta(zeta), "peaking_db": peaking_from_zeta(zeta)}


# -- implied margins -------------------------------------------------------------------------
def implied_pm_peaking(peaking_db, floor_db=0.0) -> Implied:
    """The phase margin a peaking implies. A peaking at or below floor_db (the measurement's
    resolution) bounds it from below by the margin whose peaking is floor_db: 65.5 deg at 0 dB."""
    floor_db = finite("floor_db", floor_db, ClosedLoopError)
    if floor_db < 0.0:
        raise ClosedLoopError(f"floor_db = {floor_db:g} is below 0 dB")
    zeta_from_peaking(peaking_db)                # the figure's own checks
    db = float(peaking_db)
    if db <= floor_db:
        return Implied(pm_from_zeta(zeta_from_peaking(floor_db).value), True)
    return Implied(pm_from_zeta(zeta_from_peaking(db).value), False)


def implied_pm_overshoot(overshoot, floor=0.0) -> Implied:
    """The phase margin an overshoot implies. An overshoot at or below floor (the measurement's
    resolution, e.g. step_figures' spread) bounds it from below by the margin whose overshoot is
    floor: 76.3 deg at 0."""
    floor = finite("floor", floor, ClosedLoopError)
    if not 0.0 <= floor < 1.0:
        raise ClosedLoopError(f"floor = {floor:g} is outside [0, 1)")
    zeta_from_overshoot(overshoot)               # the figure's own checks
    os_ = float(overshoot)
    if os_ <= floor:
        return Implied(pm_from_zeta(zeta_from_overshoot(floor).value), True)
    return Implied(pm_from_zeta(zeta_from_overshoot(os_).value), False)


def agree(pm_break, implied, tol_deg) -> bool:
    """Whether a loop-break margin pm_break agrees within tol_deg with an implied margin; a
    bound agrees with any pm_break at or above it less tol_deg."""
    pm = finite("pm_break", pm_break, ClosedLoopError)
    tol = finite("tol_deg", tol_deg, ClosedLoopError)
    if tol < 0:
        raise ClosedLoopError(f"tol_deg = {tol:g} is negative")
    if not isinstance(implied, tuple) or len(implied) != 2 or not isinstance(implied[1], bool):
        raise ClosedLoopError(f"implied = {implied!r} is not an (pm_deg, at_least) pair")
    value = finite("implied pm_deg", implied[0], ClosedLoopError)
    if implied[1]:
        return pm >= value - tol
    return abs(pm - value) <= tol


# -- closed-loop impedance -------------------------------------------------------------------
def z_peaking(f, z, f_ref, slope_tol_db=SLOPE_TOL_DB) -> dict:
    """Peaking of the closed-loop impedance Z(f) over its inductive asymptote k f, the line of
    20 dB/decade through |Z(f_ref)| (log-log interpolated). Returns {peaking_db, f_peak_hz,
    slope_db_dec (local, between f_ref's neighbours), l_h (the asymptote's inductance), end_db
    (|Z| / (k f) at the last point)}; the peak is the largest sample at or above f_ref, and
    f_ref itself when none is above the asymptote (0 dB)."""
    f = np.asarray(f, dtype=float)
    z = np.asarray(z)
    if f.ndim != 1 or z.shape != f.shape or len(f) < MIN_AC_POINTS:
        raise ClosedLoopError(f"frequency and Z must be two rows of one length, at least {MIN_AC_POINTS} points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))):
        raise ClosedLoopError("a frequency or a Z value is not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise ClosedLoopError("the frequencies must be positive and rising")
    mag = np.abs(z).astype(float)
    if np.any(mag <= 0):
        raise ClosedLoopError(f"|Z| is 0 at {f[np.argmin(mag)]:.6g} Hz")
    f_ref = finite("f_ref", f_ref, ClosedLoopError)
    if not f[0] < f_ref < f[-1]:
        raise ClosedLoopError(f"f_ref = {f_ref:.6g} Hz is not inside the record ({f[0]:.6g} to {f[-1]:.6g} Hz)")
    tol = finite("slope_tol_db", slope_tol_db, ClosedLoopError)

    # local slope between the neighbours of f_ref
    lf, ldb = np.log10(f), 20.0 * np.log10(mag)
    lo = int(np.searchsorted(f, f_ref, side="left")) - 1
    hi = int(np.searchsorted(f, f_ref, side="right"))
    slope = float((ldb[hi] - ldb[lo]) / (lf[hi] - lf[lo]))
    if abs(slope - SLOPE_DB_DEC) > tol:
        raise ClosedLoopError(f"|Z| rises at {slope:.2f} dB/decade at f_ref = {f_ref:.6g} Hz, not "
                              f"{SLOPE_DB_DEC:g} +- {tol:g}: f_ref is not on the inductive part")

    # ratio to the asymptote
    ref_db = float(np.interp(math.log10(f_ref), lf, ldb))
    ratio = ldb - ref_db - SLOPE_DB_DEC * (lf - math.log10(f_ref))
    if ratio[-1] > END_DB:
        raise ClosedLoopError(f"|Z| / (k f) is {ratio[-1]:.2f} dB at the last point ({f[-1]:.6g} Hz), above "
                              f"{END_DB:g} dB: the record ends before the closed loop's roll-off (extend the sweep)")
    above = np.nonzero(f > f_ref)[0]
    k = above[int(np.argmax(ratio[above]))]
    peaking, f_peak = (float(ratio[k]), float(f[k])) if ratio[k] > 0 else (0.0, f_ref)
    return {"peaking_db": peaking, "f_peak_hz": f_peak, "slope_db_dec": slope,
            "l_h": 10.0 ** (ref_db / 20.0) / (2.0 * math.pi * f_ref), "end_db": float(ratio[-1])}


# -- step response ---------------------------------------------------------------------------
def _lobes(t: np.ndarray, e: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """(widths, peaks): each lobe of e between two successive sign changes, its width between
    the linearly interpolated zero crossings and its largest |e|. A sample at exactly 0 takes
    the sign of the one before."""
    sign = np.sign(e)
    nonzero = np.nonzero(sign)[0]
    sign = sign[nonzero[np.maximum(np.searchsorted(nonzero, np.arange(len(e)), side="right") - 1, 0)]]
    k = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(k) < 2:
        return np.zeros(0), np.zeros(0)
    cross = t[k] - e[k] * (t[k + 1] - t[k]) / (e[k + 1] - e[k])
    peaks = np.maximum.reduceat(np.abs(e), k + 1)[:-1]
    return np.diff(cross), peaks


def step_figures(t, x, t_step, settle_frac=SETTLE_FRAC) -> dict:
    """Figures of a step response x(t) with the step at t_step, either direction.

    Returns {baseline (x at t_step), final (time-weighted mean of the last TAIL_FRAC of the record
    after the step), step (final - baseline), spread (the tail's max - min, of |step|), overshoot
    (the largest excursion past final, of step; 0 when none), t_peak_s (its time after t_step),
    excursions (the run of lobes of x - final from its first crossing on that each pass
    EXCURSION_FRAC of the step; a ringing decays, so a later lobe, e.g. of a slow tail, is not
    ringing), ring_hz (1 / twice their mean width between zero crossings; None without one)}."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or x.shape != t.shape:
        raise ClosedLoopError("time and x must be two rows of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise ClosedLoopError("a time or an x value is not finite")
    if len(t) < 2 or np.any(np.diff(t) <= 0):
        raise ClosedLoopError("the time axis must rise at every sample")
    t_step = finite("t_step", t_step, ClosedLoopError)
    settle_frac = _positive("settle_frac", settle_frac)
    if not t[0] < t_step < t[-1]:
        raise ClosedLoopError(f"t_step = {t_step:.6g} s is not inside the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    post = t > t_step
    if np.count_nonzero(post) < MIN_STEP_POINTS:
        raise ClosedLoopError(f"{np.count_nonzero(post)} points after the step; at least {MIN_STEP_POINTS} are needed")

    # baseline, final, settling
    baseline = float(np.interp(t_step, t, x))
    tail = t >= t[-1] - TAIL_FRAC * (t[-1] - t_step)
    if np.count_nonzero(tail) < MIN_TAIL_POINTS:
        raise ClosedLoopError(f"{np.count_nonzero(tail)} points in the record's last tenth after the step; "
                              f"at least {MIN_TAIL_POINTS} are needed")
    tt, xt = t[tail], x[tail]
    final = float(np.sum((xt[1:] + xt[:-1]) * np.diff(tt)) / 2.0 / (tt[-1] - tt[0]))
    step = final - baseline
    if abs(step) <= NO_STEP_REL * float(np.max(np.abs(x))):
        raise ClosedLoopError(f"x moves by {step:.3g} from t_step to the end: no step")
    spread = float((np.max(xt) - np.min(xt)) / abs(step))
    if spread > settle_frac:
        raise ClosedLoopError(f"the last tenth of the record varies by {spread:.4g} of the step, more than "
                              f"{settle_frac:g}: not settled (lengthen the run)")

    # overshoot and ringing, on the step normalised to rise from 0 to 1
    tp = np.concatenate(([t_step], t[post]))
    e = (np.concatenate(([baseline], x[post])) - baseline) / step - 1.0
    k = int(np.argmax(e))
    widths, peaks = _lobes(tp, e)
    small = np.nonzero(peaks <= EXCURSION_FRAC)[0]
    widths = widths[:small[0]] if len(small) else widths
    return {"baseline": baseline, "final": final, "step": step, "spread": spread,
            "overshoot": max(float(e[k]), 0.0), "t_peak_s": float(tp[k] - t_step),
            "excursions": len(widths), "ring_hz": 1.0 / (2.0 * float(np.mean(widths))) if len(widths) else None}


# -- records ---------------------------------------------------------------------------------
def _lines(path: Path) -> list[tuple[int, list[str]]]:
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise ClosedLoopError(f"cannot read the record {path}: {exc.strerror or exc}") from None
    lines = [(no, ln.split()) for no, ln in enumerate(text.splitlines(), 1) if ln.strip()]
    if not lines:
        raise ClosedLoopError(f"the record {path} is empty")
    return lines


def _vector(path, names: list[str], vector: str | None) -> str:
    if vector is None:
        if len(names) != 1:
            raise ClosedLoopError(f"{path}: {len(names)} vectors {names}; name the one to take")
        return names[0]
    if vector.lower() not in names:
        raise ClosedLoopError(f"{path}: no column {vector.lower()!r}; the record holds {names}")
    return vector.lower()


def read_record(path, scale: str, vector: str | None = None) -> tuple[np.ndarray, np.ndarray]:
    """(scale, values) of one vector of a wrdata file written with wr_vecnames and
    wr_singlescale: scale 'frequency' (an AC run, complex values: douprim.measure.acfit.read_record)
    or 'time' (a transient run, real values). vector None needs exactly one in the file. Fails on
    a missing or empty file, another header, a missing vector, a short or non-numeric row, a
    non-finite field or too few rows."""
    if scale not in ("frequency", "time"):
        raise ClosedLoopError(f"scale {scale!r} is neither 'frequency' nor 'time'")
    lines = _lines(path)
    no, head = lines[0]
    head = [h.lower() for h in head]
    if head[0] != scale:
        raise ClosedLoopError(f"{path}, line {no}: the header starts {head[0][:40]!r}, not {scale!r}")
    if scale == "frequency":
        if len(head) % 2 == 0 or head[1::2] != head[2::2]:
            raise ClosedLoopError(f"{path}, line {no}: the columns are not re and im pairs of an AC run")
        try:
            return acfit.read_record(path, _vector(path, head[1::2], vector))
        except acfit.AcFitError as exc:
            raise ClosedLoopError(str(exc)) from None
    vector = _vector(path, head[1:], vector)
    rows = []
    for no, fields in lines[1:]:
        if len(fields) != len(head):
            raise ClosedLoopError(f"{path}, line {no}: {len(fields)} fields, the header has {len(head)}")
        try:
            row = [float(v) for v in fields]
        except ValueError:
            raise ClosedLoopError(f"{path}, line {no}: {' '.join(fields)[:60]!r} is not a row of numbers") from None
        if not all(math.isfinite(v) for v in row):
            raise ClosedLoopError(f"{path}, line {no}: a field is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise ClosedLoopError(f"the record {path} has {len(rows)} rows; at least 2 are needed")
    data = np.array(rows)
    return data[:, 0], data[:, 1 + head[1:].index(vector)]


# -- command line ----------------------------------------------------------------------------
class _Parser(argparse.ArgumentParser):
    """argparse whose usage errors exit 1 as the measurement's do (argparse's own is 2)."""

    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"douprim.measure.closedloop: {message}", file=sys.stderr)
        sys.exit(1)


def _text(value) -> str:
    if value is None:
        return "none"
    if isinstance(value, bool):
        return str(int(value))
    if isinstance(value, int):
        return str(value)
    return f"{value:.6e}"


def report_lines(figures: dict, implied: Implied) -> list[str]:
    """The command line's `name = value` lines: the figures, then pm_deg and pm_at_least."""
    return ([f"{name} = {_text(value)}" for name, value in figures.items()]
            + [f"pm_deg = {implied.value:.3f}", f"pm_at_least = {int(implied.at_least)}"])


def main(argv=None) -> int:
    ap = _Parser(description="A local loop's phase margin from its closed-loop impedance "
                             "(wrdata of an AC run) or its step response (wrdata of a transient run).")
    sub = ap.add_subparsers(dest="kind", required=True, parser_class=_Parser)
    imp = sub.add_parser("impedance", help="peaking of Z over its inductive asymptote")
    imp.add_argument("file", type=Path)
    imp.add_argument("--f-ref", type=float, required=True, help="Hz, on the inductive part")
    stp = sub.add_parser("step", help="overshoot and ringing of a step response")
    stp.add_argument("file", type=Path)
    stp.add_argument("--t-step", type=float, required=True, help="s, the step's time")
    for p in (imp, stp):
        p.add_argument("--vector", help="the vector to take (needed when the file holds several)")
    args = ap.parse_args(argv)
    try:
        if args.kind == "impedance":
            f, z = read_record(args.file, "frequency", args.vector)
            figures = z_peaking(f, z, args.f_ref)
            implied = implied_pm_peaking(figures["peaking_db"])
        else:
            t, x = read_record(args.file, "time", args.vector)
            figures = step_figures(t, x, args.t_step)
            implied = implied_pm_overshoot(figures["overshoot"], figures["spread"])
    except ClosedLoopError as exc:
        print(f"douprim.measure.closedloop: {exc}", file=sys.stderr)
        return 1
    print("\n".join(report_lines(figures, implied)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
