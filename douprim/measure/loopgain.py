# ---------------------------------------------------------------------------
# loopgain.py     loop gain and margins by Middlebrook's double injection
# ---------------------------------------------------------------------------
"""Loop gain, gain crossover, phase and gain margins of a local loop, by Middlebrook's double
injection.

Method: the bench splits the loop's node N into N_drv (the side that drives it: in the
flipped followers, the follower NMOS's drain and its bias current source) and N_load (the side it
loads: the gates of the PMOS that closes the loop), and joins them with the probe of
`probe_lines`:

    Vlb_<name> N_load N_drv DC 0 AC 0      series voltage injection, v(N_load) - v(N_drv)
    Ilb_<name> 0 N_drv DC 0 AC 0           shunt current injection into N_drv

Both are 0 at DC, so the operating point is that of the joined node. `control_lines` runs two
AC analyses in one deck: the voltage run (Vlb at AC 1 V, Ilb at 0) and the current run (Vlb at
0, Ilb at AC 1 A), each written by wrdata (wr_vecnames, wr_singlescale) as frequency and the
complex v(N_load), v(N_drv), i(Vlb_<name>), re and im in two adjacent columns of the same name.
Several probes may sit in one deck; each pair of runs leaves its own probe at AC 0 again.

Derivation (the signs; `loop_gain`): seen from the probe, the rest of the circuit is a linear
two-port to ground, port d at N_drv and port l at N_load, with i_d, i_l the currents into it:
    i_d = Y11 v_d + Y12 v_l,   i_l = Y21 v_d + Y22 v_l.
ngspice's i(Vlb) flows from N_load through the source into N_drv, so i_l = -i(Vlb), and
i_d = i(Vlb) in the voltage run, i_d = 1 A + i(Vlb) in the current run.
- voltage run (v_l - v_d = 1 V, i_d + i_l = 0):  Tv = -v_d / v_l = (Y12 + Y22) / (Y11 + Y21)
- current run (v_d = v_l):                      Ti = i_d / i_l = -(1 + i(Vlb)) / i(Vlb)
                                                   = (Y11 + Y12) / (Y21 + Y22)
- T = (Tv Ti - 1) / (Tv + Ti + 2) = (Y12 - Y21) / (Y11 + Y22 + 2 Y21), or 1/(1+T) = 1/(1+Tv) + 1/(1+Ti);
  computed without dividing by either run's vectors as
      T = (i vl - (1 + i) vd) / (vl - i (vl - vd)),   vl, vd of the voltage run, i = i(Vlb) of the current run,
  which stays finite where a side has no admittance (i = 0 at an ideal gate: T = Tv; vl = 0 behind
  an ideal current source: T = Ti). The voltage run's scale cancels; the current run's 1 A is assumed.
For a unilateral loop (Y21 = 0: the driver side a Norton source of transadmittance gm = Y12
from v_l and output admittance YD = Y11, the load side an admittance YL = Y22) this is
T = gm / (YD + YL), the loop's return ratio, whatever YD and YL are. Negative feedback (the
driver side draws more current out of N as the load side rises, gm > 0) gives T > 0 at low
frequency. Either injection alone is right only at one extreme: Tv = (gm + YL) / YD needs
YL << YD, Ti = (YD + gm) / YL needs YD << YL. 1 + T = (Y11 + Y12 + Y21 + Y22) / (Y11 + Y22 + 2 Y21),
whose numerator is the joined node's admittance. When the break is bilateral (Y21 != 0, e.g.
through a gate-drain capacitance) the formula is Middlebrook's; Tian's variant differs from
it there and is not computed here. With the probe the wrong way round (N_drv and N_load
exchanged) the ports exchange, and 1/T' = -2 - 1/T for any two-port: T' = -T / (1 + 2T), near
-1/2 wherever |T| >> 1, which `margins` refuses (the direction guard below).

Margins (`margins`): the gain crossover fc is the first sweep point where |T| falls through 1,
interpolated between the two points in log |T| against log f; the phase margin is
180 + arg T(fc) in degrees, arg T unwrapped from its value at the first point and interpolated
at fc in the same way; t0_db = 20 log10 |T| at the first point. A later re-crossing of 1 is not
looked at. Fails (LoopGainError): T at the first point more than 90 deg from the positive real
axis (the probe the wrong way round, or positive feedback); |T| below 1 everywhere (a loop
whose gain never reaches 1 has no crossover and no phase margin); |T| below 1 at the first
point but not everywhere (the sweep starts too high, or the gain rises through 1 within it);
|T| not falling through 1 before the last point (extend the sweep); T = 0 at any point.

Gain margin (`margins`): gm_db = -20 log10 |T| at the phase crossover gm_hz, the first fall of the
unwrapped phase through -180 deg after fc (above -180 at one point, at or below it at the next),
interpolated in the same way (phase and ln |T| linear in ln f, with fc a point of its own between
its neighbours). A phase that dips below -180 deg before fc and rises above it again (a
conditionally stable loop) is not looked for. When the phase is already at or below -180 deg at
fc (pm_deg <= 0), the phase crossover is instead the last fall through -180 deg before fc, and
gm_db is 0 or negative there. When the phase does not fall through -180 deg between fc and the
last point, gm_db is math.inf, gm_hz is None and gm_floor_db = -20 log10 |T| at the last point:
the margin is at least that much, within the sweep. gm_floor_db is None whenever gm_hz is a
frequency.

Run so far, by the tests on ngspice 45: a linear two-pole loop of resistors, capacitors and
VCCSs (2.502 MHz and 52.56 deg against the hand 2.502 MHz and 52.56 deg; voltage injection
alone gives 3.20 MHz and 80.4 deg), the same loop with a second probe in the same deck, with
the probe reversed and with positive feedback; one sky130 nfet_01v8 follower closed by a
pfet_01v8 at tt with the kit's models and ideal bias sources (0.92 GHz, 10 deg; the probe
leaves its operating point unchanged in all 13 printed digits); and synthetic arrays. Then the
core AC study's two follower loops of core A on the bias cell at all seven corners, with and
without routing capacitance (core AC document). The gain margin so far only by the tests:
synthetic three-pole loops against their hand values (three equal poles at 20 points a decade,
6.04 dB at 173.3 kHz against 6.02 dB at 173.2 kHz), and on ngspice 45 the sky130 follower above
(1.5 dB at 1.07 GHz) and the linear two-pole loop (no phase crossover, at least 20.3 dB).

Command line (a bench's post script):

    python3 -m douprim.measure.loopgain FILE_V FILE_I [--vectors V_LOAD V_DRV I_PROBE]

prints `fc_hz = `, `pm_deg = `, `t0_db = `, `gm_db = ` and `gm_hz = `; without a phase
crossover in the sweep it prints `gm_db = inf` and `gm_floor_db = ` in place of the last two.
Python's float() reads `inf`, but douprim.spice.values reads numbers only and skips that line:
a reader that finds gm_floor_db and no gm_db has the floor. On a missing, garbled or unfit record
it prints the reason to stderr, exits 1 and prints no figure. Without --vectors each file must
hold exactly the three vectors control_lines writes, in its order.
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from douprim.measure import finite

SWEEP = "dec 20 100 10meg"
FREQ_TOL = 1e-9          # relative, between the two runs' frequency columns
DIRECTION_DEG = 90.0     # |arg T| at the first point, at most
_NAME = re.compile(r"^[A-Za-z0-9_]+$")
_NODE = re.compile(r"^[^\s()=,]+$")
_SWEEP = re.compile(r"^(dec|oct|lin)\s+\d+\s+\S+\s+\S+$", re.I)


class LoopGainError(ValueError):
    """A probe, a record or a loop that cannot give a loop gain or margins."""


class Run(NamedTuple):
    """One AC run's complex vectors at the probe: v(N_load), v(N_drv), i(Vlb)."""
    v_load: np.ndarray
    v_drv: np.ndarray
    i_probe: np.ndarray


# -- the deck's lines ------------------------------------------------------------------------
def _check(what: str, value: str, pattern: re.Pattern) -> str:
    if not isinstance(value, str) or not pattern.match(value):
        raise LoopGainError(f"{what} {value!r} is not a plain SPICE name")
    return value


def probe_lines(name: str, n_drv: str, n_load: str) -> str:
    """The probe's element lines (module docstring): Vlb_<name> from N_load to N_drv and
    Ilb_<name> into N_drv, both 0 at DC and AC 0. The deck's header must name both as ideal
    elements of the bench."""
    _check("probe name", name, _NAME)
    _check("node", n_drv, _NODE)
    _check("node", n_load, _NODE)
    if n_drv.lower() == n_load.lower():
        raise LoopGainError(f"the driver and load sides are the same node {n_drv!r}")
    return (f"* loop-gain probe {name} (douprim.measure.loopgain): {n_drv} drives, {n_load} loads\n"
            f"Vlb_{name} {n_load} {n_drv} DC 0 AC 0\n"
            f"Ilb_{name} 0 {n_drv} DC 0 AC 0\n")


def control_lines(name: str, file_v: str, file_i: str, sweep: str = SWEEP,
                  n_drv: str | None = None, n_load: str | None = None) -> str:
    """The .control lines of the two runs (voltage, then current injection) and their wrdata.
    The nodes default to <name>_drv and <name>_load. Both sources are left at AC 0 after."""
    _check("probe name", name, _NAME)
    n_drv = _check("node", n_drv if n_drv is not None else f"{name}_drv", _NODE)
    n_load = _check("node", n_load if n_load is not None else f"{name}_load", _NODE)
    for f in (file_v, file_i):
        _check("wrdata file", f, _NODE)
    if file_v == file_i:
        raise LoopGainError(f"both runs would write {file_v!r}")
    if not isinstance(sweep, str) or not _SWEEP.match(sweep.strip()):
        raise LoopGainError(f"sweep {sweep!r} is not 'dec|oct|lin POINTS FSTART FSTOP'")
    v, i = f"@vlb_{name.lower()}[acmag]", f"@ilb_{name.lower()}[acmag]"
    vectors = f"v({n_load}) v({n_drv}) i(vlb_{name.lower()})"
    return (f"set wr_vecnames\nset wr_singlescale\n"
            f"alter {v}=1\nalter {i}=0\nac {sweep.strip()}\nwrdata {file_v} {vectors}\n"
            f"alter {v}=0\nalter {i}=1\nac {sweep.strip()}\nwrdata {file_i} {vectors}\n"
            f"alter {i}=0\n")


# -- the records -----------------------------------------------------------------------------
def read_record(path, vectors=None) -> tuple[np.ndarray, Run]:
    """(frequency, Run) from one wrdata file of an AC run (wr_vecnames, wr_singlescale).

    vectors: the names of v(N_load), v(N_drv), i(Vlb) (any case); None takes the file's vectors
    in order and needs exactly three. Fails (LoopGainError, naming the file and line) on a
    missing or empty file, a header that is not `frequency` and re/im pairs, a missing vector,
    a row of another length, a non-numeric or non-finite field, or a frequency column that is
    not positive and rising."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise LoopGainError(f"cannot read the record {path}: {exc.strerror or exc}") from None
    lines = [(no, ln.split()) for no, ln in enumerate(text.splitlines(), 1) if ln.strip()]
    if not lines:
        raise LoopGainError(f"the record {path} is empty")
    no, head = lines[0]
    head = [h.lower() for h in head]
    if head[0] != "frequency":
        raise LoopGainError(f"{path}, line {no}: the header starts {head[0][:40]!r}, not 'frequency' "
                            "(wrdata needs wr_vecnames and wr_singlescale, and an AC run)")
    names, k = [], 1
    while k < len(head):
        if k + 1 >= len(head) or head[k + 1] != head[k]:
            raise LoopGainError(f"{path}, line {no}: column {k} {head[k]!r} has no imaginary column "
                                "beside it (not a complex AC vector)")
        names.append(head[k])
        k += 2
    if vectors is None:
        if len(names) != 3:
            raise LoopGainError(f"{path}: {len(names)} vectors {names}; without --vectors exactly three "
                                "(v(N_load) v(N_drv) i(Vlb)) are needed")
        vectors = names
    vectors = [str(v).lower() for v in vectors]
    if len(vectors) != 3:
        raise LoopGainError(f"three vectors are needed (v(N_load) v(N_drv) i(Vlb)), not {vectors}")
    for v in vectors:
        if v not in names:
            raise LoopGainError(f"{path}: no column {v!r}; the record holds {names}")
    rows = []
    for no, fields in lines[1:]:
        if len(fields) != len(head):
            raise LoopGainError(f"{path}, line {no}: {len(fields)} fields, the header has {len(head)}")
        try:
            row = [float(x) for x in fields]
        except ValueError:
            raise LoopGainError(f"{path}, line {no}: {' '.join(fields)[:60]!r} is not a row of numbers") from None
        if not all(math.isfinite(x) for x in row):
            raise LoopGainError(f"{path}, line {no}: a field is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise LoopGainError(f"the record {path} has {len(rows)} rows; at least 2 are needed")
    data = np.array(rows)
    f = data[:, 0]
    if f[0] <= 0:
        raise LoopGainError(f"{path}, line {lines[1][0]}: frequency {f[0]:g} Hz is not positive")
    bad = np.nonzero(np.diff(f) <= 0)[0]
    if len(bad):
        raise LoopGainError(f"{path}, line {lines[bad[0] + 2][0]}: frequency {f[bad[0] + 1]:.9g} Hz "
                            f"does not rise from {f[bad[0]]:.9g} Hz (unsorted frequency column)")
    cols = [1 + 2 * names.index(v) for v in vectors]
    return f, Run(*(data[:, c] + 1j * data[:, c + 1] for c in cols))


def read_runs(file_v, file_i, vectors=None) -> tuple[np.ndarray, Run, Run]:
    """(frequency, voltage run, current run) from the two wrdata files; fails (LoopGainError) as
    read_record does, and when the two runs differ in rows or frequencies."""
    f_v, run_v = read_record(file_v, vectors)
    f_i, run_i = read_record(file_i, vectors)
    if len(f_v) != len(f_i):
        raise LoopGainError(f"the voltage run {file_v} has {len(f_v)} rows, the current run {file_i} "
                            f"{len(f_i)}: not the same sweep")
    off = np.nonzero(np.abs(f_v - f_i) > FREQ_TOL * np.abs(f_v))[0]
    if len(off):
        k = off[0]
        raise LoopGainError(f"row {k + 1} of the runs: {f_v[k]:.9g} Hz in {file_v}, {f_i[k]:.9g} Hz in "
                            f"{file_i}: not the same sweep")
    return f_v, run_v, run_i


# -- the figures -----------------------------------------------------------------------------
def single_injection(run_v: Run, run_i: Run) -> tuple[np.ndarray, np.ndarray]:
    """(Tv, Ti): what the voltage and the current injection give alone (module docstring),
    Tv = -v(N_drv)/v(N_load) of the voltage run, Ti = -(1 + i(Vlb))/i(Vlb) of the current run."""
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -np.asarray(run_v.v_drv, dtype=complex) / np.asarray(run_v.v_load, dtype=complex)
        i = np.asarray(run_i.i_probe, dtype=complex)
        ti = -(1.0 + i) / i
    return tv, ti


def loop_gain(f, run_v: Run, run_i: Run) -> np.ndarray:
    """The complex loop gain T(f) = (Tv Ti - 1) / (Tv + Ti + 2) of the two runs, in its
    division-free form (module docstring: the derivation, which side is which, the signs);
    T > 0 at low frequency for negative feedback. Fails (LoopGainError) on vectors of another
    length than f or a T that is not finite (v(N_load) = i(Vlb) (v(N_load) - v(N_drv)), e.g.
    both runs zero at the probe: it is not in the loop)."""
    f = np.asarray(f, dtype=float)
    vl, vd, i = (np.asarray(x, dtype=complex) for x in (run_v.v_load, run_v.v_drv, run_i.i_probe))
    if f.ndim != 1 or any(p.shape != f.shape for p in (vl, vd, i)):
        raise LoopGainError("the frequency and the runs' vectors must be rows of one length")
    with np.errstate(divide="ignore", invalid="ignore"):
        t = (i * vl - (1.0 + i) * vd) / (vl - i * (vl - vd))
    bad = np.nonzero(~np.isfinite(t))[0]
    if len(bad):
        raise LoopGainError(f"T is not finite at {f[bad[0]]:.9g} Hz: v(N_load) = i(Vlb) (v(N_load) - "
                            "v(N_drv)) there, e.g. both zero (is the probe in the loop?)")
    return t


def margins(f, t) -> dict:
    """{fc_hz, pm_deg, t0_db, gm_db, gm_hz, gm_floor_db} of the loop gain T over the sweep f
    (module docstring: the crossovers, the unwrapped phase, the failures). gm_db is math.inf,
    gm_hz None and gm_floor_db a number when the phase does not reach -180 deg after fc."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or t.shape != f.shape or len(f) < 2:
        raise LoopGainError("frequency and T must be two rows of one length, at least 2 points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))):
        raise LoopGainError("a frequency or a T value is not finite")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise LoopGainError("the frequencies must be positive and rising")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise LoopGainError(f"T is 0 at {f[np.argmin(mag)]:.9g} Hz: its logarithm is taken")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if abs(phase[0]) > DIRECTION_DEG:
        raise LoopGainError(f"T at {f[0]:.6g} Hz has phase {phase[0]:.1f} deg, more than {DIRECTION_DEG:g} deg "
                            "from the positive real axis: the probe is the wrong way round (N_drv and "
                            "N_load exchanged) or the loop is positive feedback")
    if np.max(mag) < 1:
        raise LoopGainError(f"|T| stays below 1 over the sweep (at most {np.max(mag):.4g}): a loop whose "
                            "gain never reaches 1 has no gain crossover and no phase margin")
    if mag[0] < 1:
        raise LoopGainError(f"|T| = {mag[0]:.4g} is below 1 at the first point ({f[0]:.6g} Hz): the sweep "
                            "starts too high, or the loop's gain rises through 1 within it (margins "
                            "needs |T| >= 1 at the first point)")
    down = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if not len(down):
        raise LoopGainError(f"|T| does not fall through 1 before the last point ({f[-1]:.6g} Hz, "
                            f"|T| = {mag[-1]:.4g}): extend the sweep")
    k = down[0]
    x0, x1 = math.log(f[k]), math.log(f[k + 1])
    y0, y1 = math.log(mag[k]), math.log(mag[k + 1])
    w = -y0 / (y1 - y0)                       # y0 >= 0 > y1
    fc = math.exp(x0 + w * (x1 - x0))
    pm = 180.0 + phase[k] + w * (phase[k + 1] - phase[k])
    return {"fc_hz": fc, "pm_deg": float(pm), "t0_db": float(20 * math.log10(mag[0])),
            **_gain_margin(f, mag, phase, k, w)}


def _gain_margin(f, mag, phase, k: int, w: float) -> dict:
    """{gm_db, gm_hz, gm_floor_db} with fc at the fraction w of segment k (module docstring)."""
    # fc joins the points as a node of its own: phase and ln|T| stay linear in ln f on each side
    lf = np.insert(np.log(f), k + 1, math.log(f[k]) + w * (math.log(f[k + 1]) - math.log(f[k])))
    lm = np.insert(np.log(mag), k + 1, 0.0)
    ph = np.insert(phase, k + 1, phase[k] + w * (phase[k + 1] - phase[k]))
    falls = np.nonzero((ph[:-1] > -180.0) & (ph[1:] <= -180.0))[0]
    if ph[k + 1] > -180.0:
        falls = falls[falls >= k + 1]
        if not len(falls):
            return {"gm_db": math.inf, "gm_hz": None, "gm_floor_db": float(-20 * math.log10(mag[-1]))}
        j = falls[0]
    else:
        j = falls[falls <= k][-1]
    u = (-180.0 - ph[j]) / (ph[j + 1] - ph[j])
    return {"gm_db": float(-20 / math.log(10) * (lm[j] + u * (lm[j + 1] - lm[j]))),
            "gm_hz": float(math.exp(lf[j] + u * (lf[j + 1] - lf[j]))), "gm_floor_db": None}


def least(margins_list) -> dict:
    """The margins dict with the least pm_deg (on a tie, the first); fails on an empty list or
    a phase margin that is missing or not a finite number."""
    items = list(margins_list)
    if not items:
        raise LoopGainError("no loop's margins to pick the least phase margin from")
    pms = []
    for n, m in enumerate(items):
        if not isinstance(m, dict) or "pm_deg" not in m:
            raise LoopGainError(f"item {n} is not a margins dict with pm_deg")
        pms.append(finite(f"pm_deg of item {n}", m["pm_deg"], LoopGainError))
    return items[pms.index(min(pms))]


def report_lines(r: dict) -> list[str]:
    """The command line's `name = value` lines (module docstring)."""
    lines = [f"fc_hz = {r['fc_hz']:.6e}", f"pm_deg = {r['pm_deg']:.3f}", f"t0_db = {r['t0_db']:.3f}"]
    if r["gm_hz"] is None:
        return lines + ["gm_db = inf", f"gm_floor_db = {r['gm_floor_db']:.3f}"]
    return lines + [f"gm_db = {r['gm_db']:.3f}", f"gm_hz = {r['gm_hz']:.6e}"]


class _Parser(argparse.ArgumentParser):
    """argparse whose usage errors exit 1 as the measurement's do (argparse's own is 2)."""

    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"douprim.measure.loopgain: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None) -> int:
    ap = _Parser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("file_v", type=Path, help="wrdata record of the voltage-injection run")
    ap.add_argument("file_i", type=Path, help="wrdata record of the current-injection run")
    ap.add_argument("--vectors", nargs=3, metavar=("V_LOAD", "V_DRV", "I_PROBE"),
                    help="names of v(N_load), v(N_drv), i(Vlb) in the records")
    args = ap.parse_args(argv)
    try:
        f, run_v, run_i = read_runs(args.file_v, args.file_i, args.vectors)
        lines = report_lines(margins(f, loop_gain(f, run_v, run_i)))
    except LoopGainError as exc:
        print(f"douprim.measure.loopgain: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
