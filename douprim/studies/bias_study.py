# ---------------------------------------------------------------------------
# bias_study.py   the bias cell on its schematic
# ---------------------------------------------------------------------------
"""The bias cell alone on its own bench (douprim.biasbench, benches/bias.sp.j2), judged on its schematic
(architecture, sections 2.3 and 2.4; design review, findings R2, R7, C1 and C8):

  op          the operating point at every corner: each output's current against the sizer's
              prediction (douprim.sizer.bias.bias_currents), I(vdd) and the cell's own part of it
  regions     every transistor's margin at every corner by two opinions: ngspice's vdsat per unit
              (douprim.measure.vdsat) and the ACM check from node voltages (douprim.measure.regions)
  compliance  one output of each kind swept over its voltage: the knee (the current leaves 1% of
              its value at the voltage the core puts on it) and the margin to that voltage
  line        each output over VDD 1.6-2.0 V (row line_reg of the specification)
  power-up    10 us and 1 ms supply ramps from 0 V (architecture, section 2.3; design review R7):
              each output's settling time to 2% of its operating-point value after the ramp's end
  opened      a copy of the netlist with the start-up branch opened (NST's and NST2's instances removed), a
              study variant under build/, at a few corners: does the cell stay near zero?
  by hand     the PTAT branch current against phi_t ln N / R, and the tail's temperature slope (a
              scan of operating points at tt's process, 17-37 C) against the sum of its PTAT and
              VEB/R parts

    python3 -m douprim.studies.bias_study              # everything; writes docs/bias-study.md
    python3 -m douprim.studies.bias_study --only tt    # the tt points only (no ramps, no scan), no document

Run folders: build/study/bias/<part>/<case>/ (one a run, one ngspice thread a run, at most --jobs
runs at once). The document is generated.

The supply sweep's 1.8 V point is held against the operating point's currents, so a sweep that
lands in another state than the operating point's is seen. An operating point with a node outside
the rails is refused as false. The design file, the cell's netlist and the bench are read at the
start and at the end of the study: a change between the two fails it (its runs would mix cells).
"""
from __future__ import annotations

import argparse
import csv
import hashlib
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from douprim import ROOT, acm, biasbench, cells, spice
from douprim import fit as fitmod
from douprim.measure import finite, opcheck, regions, settle, vdsat
from douprim.sizer.data import SizerError, load
from douprim.sizer.core_search import build, read_choice
from douprim.sizer.bias import bias_currents, compliance, read_bias
from douprim.studies import finish

RUNS = ROOT / "build" / "study" / "bias"
DOC = ROOT / "docs" / "bias-study.md"
SPEC = ROOT / "spec" / "table.csv"
COMMAND = "python3 -m douprim.studies.bias_study"
JOBS = 4                        # ngspice runs at once (one thread each)

SIZER_TOL = 0.10                # each output against the sizer's prediction (the bias study issue)
MARGIN_AIM_V = 0.030            # every region held by at least this (architecture, section 2.4)
KNEE_BAND = 0.01                # compliance: the current within 1% of its value at the core's voltage
LINE_ROW = "line_reg"           # the specification's row of the line regulation
LINE_SWEEP = (2.0, 1.6, -0.01)  # V: start, stop, step; down from the top: started at 1.6 V, the first point's Newton
                                # steps overflowed the card's xhigh_po TC expression at ss_cold_rclow
LINE_REF_V = 1.8
LINE_OP_TOL = 0.01              # the sweep's 1.8 V point against the operating point
SETTLE_BAND = 0.02              # power-up: within 2% of the operating-point value (row startup)
STARTUP_ROW_US = 100.0          # the locked project row startup: settled by this time
HALF = 0.5                      # the operating point at least half the typical nominal (design review R7)
RAMPS = (10e-6, 1e-3)           # s (architecture, section 2.3)
SWING_HYST = 0.002              # a crossing of the operating point counts past +-0.2% of it
LATE = 0.75                     # the record's last quarter after the ramp: its residual swing
OFF_LIMIT = 0.05                # the opened copy: every output under 5% of nominal after the ramp
OPEN_CORNERS = ("ss_cold_rclow", "ff_cold_rchigh", "tt")
COMPLIANCE_PORTS = ("isnk1_a", "ib1a_a", "itail_a", "icm")
SIZER_COMPLIANCE = {"isnk1_a": "sinks", "ib1a_a": "ib1 sources", "itail_a": "tail reference"}
HAND_PTAT_TOL = 0.10
SCAN_TEMPS = tuple(float(t) for t in range(17, 38))   # C, tt process: the slope's operating points
SCAN_MIN_POINTS = 5             # the slope's fit needs this many good points on each side of 27 C together
SLOPE_PORT = "itail_a"
RAIL_SLACK_V = 0.1              # a node voltage farther than this outside vss..vdd is a false operating point
FALSE_RATIO = (0.5, 2.0)        # a scan point whose tail current leaves this range of tt's is a false state
SLOPE_FACTOR = 1.5              # the simulated slope within a factor of this of the hand slope
BANDGAP_V = 1.2                 # the textbook dVEB/dT = (VEB - 1.2 V) / T


class StudyError(RuntimeError):
    """A run of the study failed, or a table or trace it reads is missing or garbled."""


def _finite(what: str, x) -> float:
    return finite(what, x, StudyError)


# -- the specification's line regulation ------------------------------------------------------------
def line_limit(path: Path = SPEC, row: str = LINE_ROW) -> float:
    """The row's upper bound as a fraction (2 % -> 0.02); fails on a missing file, column or row, a
    bound that is not a number, or a unit other than %."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no specification table {path}")
    with path.open(newline="") as fh:
        rows = list(csv.DictReader(fh))
    if not rows or not {"row", "max", "unit"} <= set(rows[0]):
        raise StudyError(f"{path}: columns row, max and unit are needed")
    found = [r for r in rows if (r.get("row") or "").strip() == row]
    if len(found) != 1:
        raise StudyError(f"{path}: {len(found)} rows named {row!r}, not one")
    r = found[0]
    if (r.get("unit") or "").strip() != "%":
        raise StudyError(f"{path}: row {row} is in {r.get('unit')!r}, not %")
    x = _finite(f"{path}: row {row} max", (r.get("max") or "").strip() or None)
    if x <= 0:
        raise StudyError(f"{path}: row {row} max {x} is not positive")
    return x / 100.0


# -- picks ------------------------------------------------------------------------------------------
def ratios(sim: dict, pred: dict) -> dict:
    """port -> simulated over predicted current; fails when a port is on one side only, a value is
    not finite, or a prediction is not positive."""
    if not sim or set(sim) != set(pred):
        raise StudyError(f"ports {sorted(sim)} against the prediction's {sorted(pred)}")
    out = {}
    for p in sim:
        s, q = _finite(f"{p} simulated", sim[p]), _finite(f"{p} predicted", pred[p])
        if q <= 0:
            raise StudyError(f"{p}: predicted current {q} is not positive")
        out[p] = s / q
    return out


def farthest(r: dict) -> tuple[str, float]:
    """The ratio farthest from 1 and its port (the first by name on a tie)."""
    if not r:
        raise StudyError("no ratio to judge")
    p = min(r, key=lambda k: (-abs(_finite(k, r[k]) - 1.0), k))
    return p, r[p]


def near(ratio: float, tol: float) -> bool:
    """Whether a ratio is within tol of 1 (tol itself included)."""
    return abs(_finite("ratio", ratio) - 1.0) <= tol


def beyond(r: dict, tol: float = SIZER_TOL) -> list[tuple[str, float]]:
    """(port, ratio) of every ratio farther than tol from 1, the farthest first."""
    out = [(p, x) for p, x in r.items() if not near(x, tol)]
    return sorted(out, key=lambda px: (-abs(px[1] - 1.0), px[0]))


def least(m: dict) -> tuple[str, float]:
    """The smallest value and its name (the first by name on a tie); fails on none or a non-finite one."""
    if not m:
        raise StudyError("nothing to judge")
    k = min(m, key=lambda n: (_finite(n, m[n]), n))
    return k, m[k]


def member_of(label: str) -> str:
    """A unit's member: 'NISNK1A_12' -> 'NISNK1A'."""
    name, sep, idx = label.rpartition("_")
    if not sep or not name or not idx.isdigit():
        raise StudyError(f"unit label {label!r} is not MEMBER_<index>")
    return name


def member_least(units: dict) -> dict:
    """member -> the least margin of its units."""
    out = {}
    for lab, x in units.items():
        m = member_of(lab)
        out[m] = min(out.get(m, math.inf), _finite(lab, x))
    if not out:
        raise StudyError("no unit to judge")
    return out


def lesser(a: tuple[str, float], b: tuple[str, float], names=("vdsat", "ACM")) -> tuple[str, str, float]:
    """(opinion, device, margin) of the lesser of two (device, margin) picks; the first on a tie."""
    x, y = _finite(a[0], a[1]), _finite(b[0], b[1])
    return (names[0], a[0], x) if x <= y else (names[1], b[0], y)


def under(m: dict, aim: float = MARGIN_AIM_V) -> list[tuple[str, float]]:
    """(name, margin) of every margin under aim, the least first."""
    return sorted(((k, x) for k, x in m.items() if _finite(k, x) < aim), key=lambda kx: (kx[1], kx[0]))


def _current_at(v, i, v0, what: str) -> tuple[float, float]:
    """(v0, the current at v0) on a sorted sweep: v0 a finite voltage inside it, the current there
    above zero; StudyError otherwise."""
    v0 = _finite(what, v0)
    if not v[0] <= v0 <= v[-1]:
        raise StudyError(f"{what} {v0:g} V is outside the sweep {v[0]:g}-{v[-1]:g} V")
    i0 = float(np.interp(v0, v, i))
    if i0 <= 0:
        raise StudyError(f"no current at {what} {v0:g} V ({i0:.3g} A)")
    return v0, i0


# -- compliance -------------------------------------------------------------------------------------
def _sorted_trace(x, y, what: str) -> tuple[np.ndarray, np.ndarray]:
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise StudyError(f"{what}: two equal rows of at least two samples are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise StudyError(f"{what}: a sample is not finite")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise StudyError(f"{what}: a sweep value repeats")
    return x, y


def _crossing(va, ia, vb, ib, target) -> float:
    """The voltage between (va, ia) and (vb, ib) at which the current is target (linear)."""
    if ib == ia:
        return vb
    return va + (target - ia) / (ib - ia) * (vb - va)


def knee(v, i, v_core: float, kind: str, band: float = KNEE_BAND) -> dict:
    """The compliance knee of one output swept over its voltage.

    i_core = the current at v_core (the voltage the core puts on the output, interpolated). For a
    sink, the knee is the lowest voltage down to which the current stays within band * i_core of
    i_core without a break (walking down from v_core); for a source, the highest, walking up. The
    crossing is interpolated between the last sample inside and the first outside. The margin is
    v_core - knee for a sink, knee - v_core for a source. 'bounded' is False when the sweep ends
    inside the band (the knee is then the sweep's end and the margin at least that). 'g_out' is the
    slope dI/dV at v_core and 'clm_v' = band * i_core / |g_out|, the distance over which the output
    conductance alone moves the current by band: a margin near clm_v is set by the output's
    conductance, not by its leaving saturation."""
    if kind not in ("sink", "source"):
        raise StudyError(f"kind {kind!r} is neither sink nor source")
    v, i = _sorted_trace(v, i, "compliance sweep")
    v_core, i_core = _current_at(v, i, v_core, "the core's voltage")
    tol = band * i_core
    g = float(np.interp(v_core, v, np.gradient(i, v)))
    clm = tol / abs(g) if g != 0 else math.inf      # the distance over which the output conductance alone moves it by band
    if kind == "sink":
        idx = [k for k in range(len(v) - 1, -1, -1) if v[k] < v_core]
    else:
        idx = [k for k in range(len(v)) if v[k] > v_core]
    prev_v, prev_i = v_core, i_core
    for k in idx:
        if abs(i[k] - i_core) > tol:
            target = i_core + math.copysign(tol, i[k] - i_core)
            kv = _crossing(prev_v, prev_i, v[k], i[k], target)
            return {"knee": kv, "margin": (v_core - kv) if kind == "sink" else (kv - v_core),
                    "i_core": i_core, "v_core": v_core, "bounded": True, "g_out": g, "clm_v": clm}
        prev_v, prev_i = v[k], i[k]
    kv = v[0] if kind == "sink" else v[-1]
    return {"knee": kv, "margin": (v_core - kv) if kind == "sink" else (kv - v_core),
            "i_core": i_core, "v_core": v_core, "bounded": False, "g_out": g, "clm_v": clm}


# -- line regulation --------------------------------------------------------------------------------
def line_deviation(vdd, i, v_ref: float = LINE_REF_V) -> dict:
    """An output over a supply sweep: its value at v_ref (interpolated), the largest relative
    deviation from it and the supply where it is (the lowest supply on a tie), and the span
    (max - min) over the value at v_ref."""
    vdd, i = _sorted_trace(vdd, i, "supply sweep")
    v_ref, ref = _current_at(vdd, i, v_ref, "the reference supply")
    dev = np.abs(i / ref - 1.0)
    k = int(np.argmax(dev))
    return {"ref": ref, "dev": float(dev[k]), "at": float(vdd[k]), "span": float((i.max() - i.min()) / ref),
            "low": float(i[0] / ref - 1.0), "high": float(i[-1] / ref - 1.0)}


def over_limit(per: dict, limit: float) -> list[str]:
    """The ports whose largest deviation (line_deviation's 'dev') passes limit, the worst first."""
    if not per:
        raise StudyError("no output to judge")
    bad = [(p, _finite(p, x["dev"])) for p, x in per.items()]
    return [p for p, d in sorted(bad, key=lambda pd: (-pd[1], pd[0])) if d > limit]


# -- power-up ---------------------------------------------------------------------------------------
def settle_after(t, x, ref: float, start: float, band: float = SETTLE_BAND):
    """Seconds after start until x stays within band of ref (douprim.measure.settle); None: never
    within the record."""
    try:
        return settle.settle_time(t, x, ref, band, start)
    except settle.SettleError as exc:
        raise StudyError(str(exc)) from None


def swing(t, x, ref: float, start: float, hyst: float = SWING_HYST) -> dict:
    """x over t >= start against ref: least and greatest over ref, and the mean period of its upward
    crossings of ref (None with fewer than two). A crossing counts when x rises from below
    ref (1 - hyst) to ref (1 + hyst) or above (so a trace resting on ref has none); 'steps' is the
    period over the mean sample step of the window."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or len(t) == 0 or not np.all(np.isfinite(x)) or not np.all(np.isfinite(t)):
        raise StudyError("a trace and its time axis must be two equal rows of finite samples")
    ref = _finite("the reference", ref)
    if ref == 0:
        raise StudyError("a swing relative to a zero reference")
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise StudyError("the trace ends before its start time")
    t, x = t[keep], x[keep]
    y = x / ref
    up, low = [], False
    for k, yk in enumerate(y):
        if yk < 1 - hyst:
            low = True
        elif yk >= 1 + hyst and low:
            up.append(k)
            low = False
    period = float((t[up[-1]] - t[up[0]]) / (len(up) - 1)) if len(up) >= 2 else None
    step = float((t[-1] - t[0]) / (len(t) - 1))
    return {"lo": float(y.min()), "hi": float(y.max()), "period": period, "crossings": len(up),
            "steps": None if period is None or step <= 0 else period / step}


def stays_off(t, x, nominal: float, start: float, limit: float = OFF_LIMIT) -> dict:
    """An output of the opened copy after the ramp's end (t >= start): its greatest |current| and
    its last over the nominal, whether it stays under limit, and the first time of the whole
    record at which it passes limit * nominal (None: never)."""
    t, x = np.asarray(t, dtype=float), np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or len(t) == 0 or not np.all(np.isfinite(x)) or not np.all(np.isfinite(t)):
        raise StudyError("a trace and its time axis must be two equal rows of finite samples")
    nominal = _finite("the nominal current", nominal)
    if nominal <= 0:
        raise StudyError(f"nominal current {nominal} is not positive")
    keep = t >= start
    if not np.any(keep):
        raise StudyError("the trace ends before the ramp does")
    peak = float(np.max(np.abs(x[keep])) / nominal)
    over = np.nonzero(np.abs(x) > limit * nominal)[0]
    return {"peak": peak, "last": float(abs(x[-1]) / nominal), "off": peak < limit,
            "first": float(t[over[0]]) if len(over) else None}


# -- by hand ----------------------------------------------------------------------------------------
def string_r(kit_row, units: int, l_um: float) -> float:
    """A string of xhigh_po_0p69 units at the kit run's corner (the card's TC restored): units x
    (per um x L + head)."""
    per = _finite("xhigh_po per um", kit_row.r_xhigh_0p69_per_um)
    head = _finite("xhigh_po head", kit_row.r_xhigh_0p69_head)
    r = units * (per * l_um + head)
    if not r > 0:
        raise StudyError(f"a string of {units} x {l_um} um is {r} ohm")
    return r


def hand_ptat(n: int, r_ohm: float, temp_c: float) -> float:
    """phi_t ln N / R (an ideal PNP, eta 1)."""
    if n < 2 or not r_ohm > 0:
        raise StudyError(f"N {n} and R {r_ohm} make no PTAT current")
    return acm.phi_t(temp_c) * math.log(n) / r_ohm


def hand_slope(share: float, temp_c: float, tc_r: float, veb: float, vg: float = BANDGAP_V) -> dict:
    """d ln I / dT of a current (1 - s) PTAT + s VEB/R (shares of the total at temp_c):
    PTAT 1/T - tc_R; VEB/R dVEB/dT / VEB - tc_R with dVEB/dT = (VEB - vg) / T (the textbook
    estimate)."""
    if not 0.0 <= share <= 1.0:
        raise StudyError(f"share {share} is not within 0-1")
    veb = _finite("VEB", veb)
    if not 0 < veb < vg:
        raise StudyError(f"VEB {veb} V is not between 0 and {vg} V")
    t = temp_c + acm.T0_C
    ptat = 1.0 / t - tc_r
    dveb = (veb - vg) / t
    flat = dveb / veb - tc_r
    return {"ptat": ptat, "flat": flat, "mix": (1 - share) * ptat + share * flat, "dveb_dt": dveb}


def within_factor(sim: float, hand: float, factor: float = SLOPE_FACTOR) -> bool:
    """Same sign and within a factor of each other."""
    if sim == 0 or hand == 0 or (sim > 0) != (hand > 0):
        return False
    r = sim / hand
    return 1.0 / factor <= r <= factor


def fit_slope(points: dict, centre: float = 27.0, min_points: int = SCAN_MIN_POINTS) -> float:
    """d ln I / dT, the least-squares line of ln I over temperature ({temp: current}); fails with
    fewer than min_points points, with none on one side of centre, or a current that is not
    positive."""
    if len(points) < min_points:
        raise StudyError(f"{len(points)} points for the slope, {min_points} needed")
    t = np.array(sorted(points), dtype=float)
    if not (np.any(t < centre) and np.any(t > centre)):
        raise StudyError(f"the slope's points do not straddle {centre:g} C")
    i = np.array([_finite(f"I at {x:g} C", points[x]) for x in t])
    if np.any(i <= 0):
        raise StudyError("a current of the slope is not positive")
    a = np.vstack([t - centre, np.ones_like(t)]).T
    coef, *_ = np.linalg.lstsq(a, np.log(i), rcond=None)
    return float(coef[0])


# -- the opened copy --------------------------------------------------------------------------------
def opened_netlist(text: str, members=("NST", "NST2")) -> str:
    """The cell's netlist with the start-up's pull-downs' instance lines removed (the start-up branch
    opened); fails unless every member named has a line removed. A study variant, written under build/."""
    out, gone = [], {m: 0 for m in members}
    for line in text.splitlines():
        name = line.split("_", 1)[0][1:] if line.startswith("X") else ""
        if name in gone:
            gone[name] += 1
            continue
        out.append(line)
    missing = [m for m, k in gone.items() if k == 0]
    if missing:
        raise StudyError(f"no instance of {missing} in the netlist")
    names = " and ".join(members)
    head = (f"* A study copy of cells/cci_bias.spice with {names}'s instance lines removed (the start-up "
            f"branch opened),\n* written by douprim.studies.bias_study ({COMMAND}); not a cell of the project.\n")
    return head + "\n".join(out) + "\n"


# -- the runs ---------------------------------------------------------------------------------------
@dataclass
class Findings:
    corners: list
    pred: dict                  # corner -> port -> A (the sizer)
    nominal: dict               # port -> A (the sizer at tt)
    op: dict = field(default_factory=dict)            # corner -> run_op result
    acm: dict = field(default_factory=dict)           # corner -> member -> ACM margin
    line: dict = field(default_factory=dict)          # corner -> run_line result
    comp: dict = field(default_factory=dict)          # (corner, port) -> run_compliance result
    drops: dict = field(default_factory=dict)         # corner -> port -> V
    sizer_comp: dict = field(default_factory=dict)    # corner -> douprim.sizer.bias.compliance
    ramps: dict = field(default_factory=dict)         # (corner, ramp) -> run_ramp result
    opened: dict = field(default_factory=dict)        # (corner, ramp) -> run_ramp result of the opened copy
    scan: dict = field(default_factory=dict)          # temp -> {"status", "why", "op"} (tt process)
    failed: dict = field(default_factory=dict)        # run key -> why it gave no figure
    bias: object = None
    kit_tt: object = None
    line_limit: float = 0.02
    digest: str = ""
    asked: dict = field(default_factory=dict)         # part -> the run keys asked


INPUTS = (cells.DESIGN, biasbench.NETLIST, ROOT / "benches" / "bias.sp.j2", ROOT / "douprim" / "biasbench.py")


def digest(paths=INPUTS) -> str:
    """The first 12 hex digits of the SHA-256 of the files' bytes, in order; fails on a missing file."""
    h = hashlib.sha256()
    for p in paths:
        try:
            h.update(Path(p).read_bytes())
        except OSError as exc:
            raise StudyError(f"cannot read {p}: {exc}") from None
    return h.hexdigest()[:12]


def _why(exc) -> str:
    """A run's failure in one line (the run folder's path left out)."""
    text = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
    return text.split(": ", 1)[-1] if " in /" in text else text


def _regions(op: dict, corner: str, cell, fit) -> dict:
    try:
        text = (Path(op["folder"]) / "run.log").read_text()
        res = regions.judge_file(text, corner, cell, fit, prefix="xbias.")
    except (OSError, vdsat.RegionError) as exc:
        raise StudyError(f"the region check at {corner}: {exc}") from None
    return {k: r["margin"] for k, r in res.items()}


def _op(corner: str, cell, folder: Path, drop: dict, corner_dict: dict | None = None) -> dict:
    """run_op, refused when a node voltage lies outside the rails (a false operating point)."""
    op = biasbench.run_op(corner, cell, folder=folder, corner_dict=corner_dict, drop=drop)
    vdd = (corner_dict or spice.corners()[corner])["vdd"]
    try:
        bad = opcheck.rails(op["values"], vdd, RAIL_SLACK_V)
    except opcheck.OpError as exc:
        raise StudyError(str(exc)) from None
    if bad:
        raise StudyError("a false operating point: " + ", ".join(f"{n} = {x:.4g} V" for n, x in bad[:3]))
    return op


def _scan_point(cell, corner_dict: dict, folder: Path, drop: dict) -> dict:
    """One operating point of the temperature scan: good, refused by the run (its message) or a
    false state (a node outside the rails); the scan records each, the slope takes the good ones."""
    try:
        op = _op("tt", cell, folder, drop, corner_dict)
    except (spice.SimError, biasbench.BenchError, vdsat.RegionError, StudyError) as exc:
        return {"status": "refused" if not isinstance(exc, StudyError) else "false", "why": _why(exc), "op": None}
    return {"status": "good", "why": "", "op": op}


RUN_ERRORS = (spice.SimError, biasbench.BenchError, vdsat.RegionError, StudyError, settle.SettleError)


def run_all(corners: list[str], jobs: int = JOBS, ramps: bool = True, opened: bool = True,
            scan: bool = True, runs: Path = RUNS) -> Findings:
    """Every run of the study at the given corners; the ramps, the opened copy and the temperature
    scan at tt's process only where asked (the tt points leave all three out). A run that fails or
    lands on a false operating point is recorded in `failed` with its reason and gives no figure
    (every target it touches is then unmet). The design file and the netlist must be the same
    bytes at the end as at the start (StudyError otherwise)."""
    start = digest()
    data = load()
    d = build(data, read_choice())
    b = read_bias()
    cell = biasbench.load_cell()
    kit = fitmod.load_kit()
    pred = {c: bias_currents(data, c, d, b) for c in corners}
    nominal = bias_currents(data, "tt", d, b)
    drops = {c: biasbench.drops(c, data) for c in corners}
    f = Findings(list(corners), pred, nominal, drops=drops, bias=b, kit_tt=kit["tt"],
                 line_limit=line_limit(), digest=start)
    f.sizer_comp = {c: compliance(data, c, d, b) for c in corners}
    net = None
    if opened:
        (runs / "opened").mkdir(parents=True, exist_ok=True)
        net = runs / "opened" / "cci_bias_opened.spice"
        net.write_text(opened_netlist(biasbench.NETLIST.read_text()))
    tt = dict(spice.corners()["tt"])
    tt_drop = drops["tt"] if "tt" in drops else biasbench.drops("tt", data)
    with ThreadPoolExecutor(jobs) as pool:
        jobs_ = {}
        if ramps:                                   # the longest runs first
            for c in corners:
                for r in RAMPS:
                    jobs_[("ramp", c, r)] = pool.submit(biasbench.run_ramp, c, r, cell,
                                                        folder=runs / "ramp" / f"{c}_{r:g}")
        if opened:
            for c in OPEN_CORNERS:
                for r in RAMPS:
                    jobs_[("opened", c, r)] = pool.submit(biasbench.run_ramp, c, r, cell, net,
                                                          folder=runs / "opened" / f"{c}_{r:g}")
        for c in corners:
            jobs_[("op", c)] = pool.submit(_op, c, cell, runs / "op" / c, drops[c])
            jobs_[("line", c)] = pool.submit(biasbench.run_line, c, cell, LINE_SWEEP, runs / "line" / c)
            for p in COMPLIANCE_PORTS:
                jobs_[("comp", c, p)] = pool.submit(biasbench.run_compliance, c, p, cell,
                                                    runs / "compliance" / f"{c}_{p}")
        if scan:
            for temp in SCAN_TEMPS:
                jobs_[("scan", temp)] = pool.submit(_scan_point, cell, dict(tt, temp=temp),
                                                    runs / "scan" / f"tt_{temp:g}c", tt_drop)
        out = {}
        for key, j in jobs_.items():
            try:
                out[key] = j.result()
            except RUN_ERRORS as exc:
                f.failed[key] = _why(exc)
    for key in jobs_:
        f.asked.setdefault(key[0], []).append(key)
    fit = regions.load_fit()
    for key, res in out.items():
        kind = key[0]
        if kind == "op":
            try:
                f.acm[key[1]] = _regions(res, key[1], cell, fit)
            except StudyError as exc:
                f.failed[key] = _why(exc)
                continue
            f.op[key[1]] = res
        elif kind == "line":
            f.line[key[1]] = res
        elif kind == "comp":
            f.comp[(key[1], key[2])] = res
        elif kind == "ramp":
            f.ramps[(key[1], key[2])] = res
        elif kind == "opened":
            f.opened[(key[1], key[2])] = res
        elif kind == "scan":
            f.scan[key[1]] = res
    end = digest()
    if end != start:
        raise StudyError(f"the design file, cells/cci_bias.spice or the bench changed during the study "
                         f"({start} -> {end}); its runs mix two cells")
    return f


def failures(f: Findings, kind: str) -> list[tuple[tuple, str]]:
    """(run key, reason) of the failed runs of one kind."""
    return [(k, w) for k, w in f.failed.items() if k[0] == kind]


# -- figures from the runs --------------------------------------------------------------------------
def op_figures(f: Findings) -> dict:
    """corner -> ratios to the sizer, the farthest, those beyond SIZER_TOL, idd and the cell's own."""
    ks = biasbench.kinds()
    out = {}
    for c in f.corners:
        if c not in f.op:
            continue
        op = f.op[c]
        r = ratios(op["currents"], f.pred[c])
        src = sum(op["currents"][p] for p, k in ks.items() if k == "source")
        out[c] = {"ratios": r, "farthest": farthest(r), "beyond": beyond(r), "idd": op["idd"],
                  "own": op["idd"] - src, "sources": src}
    return out


def region_figures(f: Findings) -> dict:
    """corner -> both opinions per member, the least of each, the lesser named, and every member
    under the aim by the lesser opinion."""
    out = {}
    for c in f.corners:
        if c not in f.op:
            continue
        vd = member_least(f.op[c]["margins"])
        ac = f.acm[c]
        lv, la = least(f.op[c]["margins"]), least(ac)
        both = {m: min(vd.get(m, math.inf), ac.get(m, math.inf)) for m in set(vd) | set(ac)}
        out[c] = {"vdsat": vd, "acm": ac, "least_vdsat": lv, "least_acm": la,
                  "lesser": lesser((member_of(lv[0]), lv[1]), la), "under": under(both)}
    return out


def compliance_figures(f: Findings) -> dict:
    """(corner, port) -> knee(...) at the voltage the core puts on it, and the sizer's margin."""
    out = {}
    vdd = spice.corners()
    for (c, p), res in f.comp.items():
        v_core = vdd[c]["vdd"] - f.drops[c][p]
        k = knee(res["v"], res["i"], v_core, res["kind"])
        key = SIZER_COMPLIANCE.get(p)
        k["sizer"] = f.sizer_comp[c][key] if key else None
        out[(c, p)] = k
    return out


def line_figures(f: Findings) -> dict:
    """corner -> port -> line_deviation, the worst by deviation and by span, and the sweep's 1.8 V
    point against the operating point (None without one)."""
    out = {}
    for c, res in f.line.items():
        per = {p: line_deviation(res["vdd"], res[p]) for p in f.nominal}
        idd = line_deviation(res["vdd"], res["idd"])
        off_op = (max(abs(per[p]["ref"] / f.op[c]["currents"][p] - 1) for p in per) if c in f.op else None)
        out[c] = {"ports": per, "idd": idd, "worst": max(per.items(), key=lambda kv: (kv[1]["dev"], kv[0])),
                  "worst_span": max(per.items(), key=lambda kv: (kv[1]["span"], kv[0])), "off_op": off_op,
                  "over": over_limit(per, f.line_limit)}
    return out


def power_figures(f: Findings) -> dict:
    """(corner, ramp) -> per port the settling time after the ramp's end (None: never), whether the
    operating point is at least half the typical nominal, and the swing of the flat source and of
    the tail's PTAT part (estimated) over the record's second half after the ramp. A ramp whose
    corner has no operating point has no reference: 'ref' None."""
    out = {}
    for (c, r), tr in f.ramps.items():
        if c not in f.op:
            out[(c, r)] = {"ref": None}
            continue
        op = f.op[c]["currents"]
        t, t_up = tr["t"], tr["t_up"]
        st = {p: settle_after(t, tr[p], op[p], t_up) for p in op}
        half = {p: op[p] / f.nominal[p] for p in op}
        late = t_up + LATE * (t[-1] - t_up)
        flat = swing(t, tr["ib1a_a"], op["ib1a_a"], late)
        # the tail's flat part follows ib1a_a's law; its share at the corner is the sizer's
        law_f = f.pred[c]["ib1a_a"] / f.nominal["ib1a_a"]
        share = f.bias.tail_share * f.nominal[SLOPE_PORT] * law_f / f.pred[c][SLOPE_PORT]
        flat_op = share * op[SLOPE_PORT]
        ptat_t = np.asarray(tr[SLOPE_PORT]) - flat_op * np.asarray(tr["ib1a_a"]) / op["ib1a_a"]
        # a tail with no PTAT part (share 1) has no PTAT swing to read
        ptat = swing(t, ptat_t, op[SLOPE_PORT] - flat_op, late) if f.bias.tail_share < 1 else None
        never = sorted(p for p, x in st.items() if x is None)
        done = [(x, p) for p, x in st.items() if x is not None]
        out[(c, r)] = {"ref": op, "settle": st, "half": half, "never": never, "slowest": max(done) if done else None,
                       "flat": flat, "tail_ptat": ptat, "late": late, "t_up": t_up, "t_end": float(t[-1]),
                       "low_op": sorted(p for p, x in half.items() if x < HALF)}
    return out


def opened_figures(f: Findings) -> dict:
    """(corner, ramp) -> port -> stays_off, whether every output stayed off, the greatest output and
    the first output past the limit."""
    out = {}
    for (c, r), tr in f.opened.items():
        per = {p: stays_off(tr["t"], tr[p], f.nominal[p], tr["t_up"]) for p in f.nominal}
        first = [(x["first"], p) for p, x in per.items() if x["first"] is not None]
        out[(c, r)] = {"ports": per, "off": all(x["off"] for x in per.values()),
                       "peak": max(per.items(), key=lambda kv: (kv[1]["peak"], kv[0])),
                       "first": min(first) if first else None, "t_up": tr["t_up"]}
    return out


def hand_figures(f: Findings) -> dict:
    """The PTAT branch current at tt from the string's drop against phi_t ln N / R, and the tail's
    temperature slope (the scan's good points) against the hand slope; each needs the tt operating
    point and is left out without it."""
    b = f.bias
    if "tt" not in f.op:
        return {}
    v = f.op["tt"]["values"]
    out = {}
    try:
        rb, eb, ea = (float(v[f"v(xbias.{n})"]) for n in ("rb", "eb", "ea"))
    except KeyError as exc:
        raise StudyError(f"the tt operating point has no {exc.args[0]}") from None
    r = string_r(f.kit_tt, b.rp_units, b.rp_l)
    temp = spice.corners()["tt"]["temp"]
    i_sim = (rb - eb) / r
    i_hand = hand_ptat(b.n, r, temp)
    out["ptat"] = {"r": r, "sim": i_sim, "hand": i_hand, "ratio": i_sim / i_hand, "dveb": rb - eb,
                   "offset": rb - ea, "veb": ea, "ok": near(i_sim / i_hand, HAND_PTAT_TOL)}
    if f.scan:
        ref = f.op["tt"]["currents"][SLOPE_PORT]
        good = {}
        for t, x in f.scan.items():
            if x["status"] == "good":
                q = x["op"]["currents"][SLOPE_PORT] / ref
                if not FALSE_RATIO[0] <= q <= FALSE_RATIO[1]:
                    x["status"], x["why"] = "false", f"{SLOPE_PORT} {q:.2f} of tt's"
                else:
                    good[t] = x["op"]
        bad = {t: x for t, x in sorted(f.scan.items()) if x["status"] != "good"}
        try:
            sim = fit_slope({t: o["currents"][SLOPE_PORT] for t, o in good.items()})
            sim_flat = fit_slope({t: o["currents"]["ib1a_a"] for t, o in good.items()})
        except StudyError as exc:
            out["slope"] = {"error": str(exc), "bad": bad, "ok": False}
            return out
        h = hand_slope(b.tail_share, temp, f.kit_tt.xhigh_tc1, ea)
        out["slope"] = {"t": (min(good), max(good)), "n": len(good), "sim": sim, "hand": h,
                        "ok": within_factor(sim, h["mix"]), "sim_flat": sim_flat, "bad": bad}
    return out


def _refused(f: Findings, kind: str) -> str:
    bad = failures(f, kind)
    if not bad:
        return ""
    return f"; {len(bad)} run(s) refused ({', '.join(str(k[1]) + ('' if len(k) < 3 else ' ' + _key(k[2])) for k, _ in bad)})"


def _key(x) -> str:
    return f"{x * 1e6:g} us" if isinstance(x, float) else str(x)


def verdicts(f: Findings) -> dict:
    """Each target of the study -> (met, text). A target some of whose runs failed is unmet."""
    out = {}
    opf = op_figures(f)
    if "tt" in f.corners:
        if "tt" in opf:
            p, r = opf["tt"]["farthest"]
            b = opf["tt"]["beyond"]
            out["tt currents"] = (not b, f"every output within {SIZER_TOL:.0%} of the sizer at tt (farthest {p} "
                                         f"at {r:.3f})" if not b else
                                  f"{', '.join(f'{q} {x:.3f}' for q, x in b)} of the sizer at tt")
        else:
            out["tt currents"] = (False, f"no tt operating point ({f.failed.get(('op', 'tt'), 'not run')})")
    rf = region_figures(f)
    if rf:
        neg = [c for c, x in rf.items() if x["lesser"][2] < 0]
        low = [c for c, x in rf.items() if x["lesser"][2] < MARGIN_AIM_V]
        wc = min(rf, key=lambda c: (rf[c]["lesser"][2], c))
        w = rf[wc]["lesser"]
        out["regions"] = (not neg and not failures(f, "op"),
                          f"least {w[2] * 1e3:+.0f} mV ({w[1]}, {w[0]}, {wc})"
                          + (f"; negative at {', '.join(neg)}" if neg else "")
                          + (f"; under {MARGIN_AIM_V * 1e3:g} mV at {', '.join(low)}" if low else "")
                          + _refused(f, "op"))
    elif f.corners:
        out["regions"] = (False, "no operating point" + _refused(f, "op"))
    if f.asked.get("line"):
        lf = line_figures(f)
        miss = [c for c, x in lf.items() if x["over"]]
        if lf:
            wc = max(lf, key=lambda c: (lf[c]["worst"][1]["dev"], c))
            wp, wx = lf[wc]["worst"]
            text = (f"largest deviation from the 1.8 V value {wx['dev']:.2%} ({wp}, {wc}, at {wx['at']:.2f} V) "
                    f"against {f.line_limit:.0%}" + (f"; over at {', '.join(miss)}" if miss else ""))
        else:
            text = "no supply sweep"
        out["line_reg"] = (bool(lf) and not miss and not failures(f, "line"), text + _refused(f, "line"))
    if f.asked.get("ramp"):
        pf = power_figures(f)
        never = [k for k, x in pf.items() if x["ref"] is not None and x["never"]]
        noref = [k for k, x in pf.items() if x["ref"] is None]
        lowop = [k for k, x in pf.items() if x["ref"] is not None and x["low_op"]]
        slow = [k for k, x in pf.items() if x["ref"] is not None and x["slowest"] is not None
                and x["slowest"][0] > STARTUP_ROW_US * 1e-6]
        ok = not (never or noref or lowop or failures(f, "ramp"))
        text = (f"every output within {SETTLE_BAND:.0%} after both ramps at every corner" if ok else
                f"never within {SETTLE_BAND:.0%} (some output) in {len(never)} of {len(pf)} ramp runs")
        if lowop:
            text += f"; op under half the nominal in {len(lowop)}"
        if noref:
            text += f"; {len(noref)} without an operating point"
        if slow:
            text += f"; settled later than {STARTUP_ROW_US:g} us in {len(slow)}"
        out["power-up"] = (ok, text + _refused(f, "ramp"))
    if f.asked.get("opened"):
        of = opened_figures(f)
        on = [k for k, x in of.items() if not x["off"]]
        out["opened start-up"] = (not on and not failures(f, "opened"),
                                  (f"the opened copy stayed under {OFF_LIMIT:.0%} of nominal in every run" if not on
                                   else f"the opened copy left zero in {len(on)} of {len(of)} runs")
                                  + _refused(f, "opened"))
    hf = hand_figures(f)
    if "tt" in f.corners:
        if "ptat" in hf:
            h = hf["ptat"]
            out["hand PTAT"] = (h["ok"], f"{h['sim'] * 1e9:.1f} nA against phi_t ln N / R {h['hand'] * 1e9:.1f} nA "
                                         f"({h['ratio']:.3f}; within {HAND_PTAT_TOL:.0%})")
        else:
            out["hand PTAT"] = (False, "no tt operating point")
    if f.asked.get("scan"):
        s = hf.get("slope")
        if s is None or "error" in s:
            out["hand slope"] = (False, "no slope: " + (s["error"] if s else "no tt operating point"))
        else:
            out["hand slope"] = (s["ok"], f"d ln I/dT of {SLOPE_PORT} {s['sim'] * 1e3:+.2f} /kK against "
                                          f"{s['hand']['mix'] * 1e3:+.2f} /kK by hand (same sign, factor "
                                          f"{SLOPE_FACTOR:g})")
    if f.failed:
        out["every run gave its figure"] = (False, f"{len(f.failed)} run(s) refused (listed at the end)")
    return out


# -- the document -----------------------------------------------------------------------------------
def _ua(x):
    return f"{x * 1e6:.3f}"


def _mv(x):
    return f"{x * 1e3:+.0f}"


def _us(x):
    return "never" if x is None else f"{x * 1e6:.1f}"


def _sw(s):
    if s is None:
        return "no PTAT part (tail share 1)"
    per = ("no period" if s["period"] is None else
           f"period {s['period'] * 1e6:.3g} us = {s['steps']:.1f} steps")
    return f"{s['lo']:.3f}-{s['hi']:.3f}; {per}"


def report(f: Findings, seconds: float | None = None) -> str:
    cs = f.corners
    ks = biasbench.kinds()
    ports = list(f.nominal)
    v = verdicts(f)
    ref = "refused"
    m = re.search(r"Active W\*L ([\d.]+) um2", biasbench.NETLIST.read_text())
    active = f"active W*L {m[1]} um2" if m else ""
    out = [f"<!-- generated by douprim.studies.bias_study ({COMMAND}, make bias-study); do not edit -->",
           "# cci_bias alone on its schematic: currents, regions, compliance, line, power-up", "",
           f"Run: `{COMMAND}` on cells/cci_bias.spice (generated from the [bias] section of design/integrator.toml; "
           f"the SHA-256 of the two with the bench's template and module begins {f.digest}{'; ' + active if active else ''}) "
           "with the bias cell's own bench (douprim.biasbench, benches/bias.sp.j2): each output loaded by the "
           "voltage the core puts on it, as a drop from vdd, the card's xhigh_po TC restored in every header. "
           f"Corners: {', '.join(cs)}. One ngspice thread a run, one folder a run (build/study/bias/), at most "
           f"{JOBS} runs at once" + (f"; {seconds:.0f} s of wall time." if seconds is not None else "."), "",
           "Not run here: mismatch (no Monte Carlo of the cell), an AC analysis of the two loops, the cell "
           "together with the cores (f_u per corner on this cell), extraction and layout.", "",
           "## Findings", "", "| target | met | figure |", "|---|---|---|"]
    for k, (ok, text) in v.items():
        out.append(f"| {k} | {'yes' if ok else 'no'} | {text} |")

    # 1. operating point
    opf = op_figures(f)
    out += ["", "## 1. Operating point against the sizer", "",
            "Each output's current (uA) from `op`, and over the sizer's prediction at that corner "
            "(douprim.sizer.bias.bias_currents, with the card's TC; bias sizing document). tt must be within "
            f"{SIZER_TOL:.0%}; the other corners are compared, not judged. An operating point with a node "
            f"farther than {RAIL_SLACK_V * 1e3:g} mV outside the rails is refused as false.", "",
            "| port | kind | " + " | ".join(cs) + " |", "|---|---|" + "---:|" * len(cs)]
    for p in ports:
        out.append(f"| {p} | {ks[p]} | " + " | ".join(
            f"{_ua(f.op[c]['currents'][p])} ({opf[c]['ratios'][p]:.3f})" if c in opf else ref for c in cs) + " |")
    out.append("| I(vdd) | | " + " | ".join(_ua(opf[c]["idd"]) if c in opf else ref for c in cs) + " |")
    out.append("| the cell's own (I(vdd) less the PMOS outputs) | | " +
               " | ".join(_ua(opf[c]["own"]) if c in opf else ref for c in cs) + " |")
    out.append("")
    for c in cs:
        if c not in opf:
            out.append(f"- {c}: no operating point ({f.failed.get(('op', c), 'not run')}).")
            continue
        b = opf[c]["beyond"]
        p, r = opf[c]["farthest"]
        out.append(f"- {c}: " + (f"every output within {SIZER_TOL:.0%} (farthest {p}, {r:.3f})" if not b else
                                 f"beyond {SIZER_TOL:.0%}: " + ", ".join(f"{q} {x:.3f}" for q, x in b)) + ".")
    out += ["", "I(vdd) counts the PMOS outputs' currents (they flow from vdd into the core); the sinks' "
            "currents come from the core's side and are not in it."]

    # 2. regions
    rf = region_figures(f)
    out += ["", "## 2. Region margins", "",
            "Two opinions per transistor: ngspice's vdsat per unit (saturation: |vds| - |vdsat|; NS2 meant in "
            "triode: |vdsat| - |vds|; NST and NST2 meant off: |vth| - |vgs|; the inner units of PST's series stack "
            "in triode), the least unit of each member; and the ACM check from node voltages and the fitted "
            "ACM (douprim.measure.regions). mV.", "",
            "| corner | least by vdsat | least by ACM | the lesser | members under "
            f"{MARGIN_AIM_V * 1e3:g} mV (the lesser opinion) |", "|---|---|---|---|---|"]
    for c in cs:
        if c not in rf:
            out.append(f"| {c} | {ref} | {ref} | {ref} | |")
            continue
        x = rf[c]
        lv, la, ls = x["least_vdsat"], x["least_acm"], x["lesser"]
        low = ", ".join(f"{m} {_mv(y)}" for m, y in x["under"]) or "none"
        out.append(f"| {c} | {lv[0]} {_mv(lv[1])} | {la[0]} {_mv(la[1])} | {ls[1]} {_mv(ls[2])} ({ls[0]}) | {low} |")
    neg = [(c, rf[c]["lesser"]) for c in cs if c in rf and rf[c]["lesser"][2] < 0]
    out += ["", "Negative margins: " + ("none." if not neg else
                                        "; ".join(f"{c}: {m[1]} {_mv(m[2])} ({m[0]})" for c, m in neg) + ".")]
    if rf:
        first = next(c for c in cs if c in rf)
        out += ["", "Per member, vdsat / ACM (mV):", "",
                "| member | " + " | ".join(cs) + " |", "|---|" + "---:|" * len(cs)]
        for m in rf[first]["acm"]:
            out.append(f"| {m} | " + " | ".join(
                f"{_mv(rf[c]['vdsat'].get(m, math.nan))} / {_mv(rf[c]['acm'].get(m, math.nan))}" if c in rf else ref
                for c in cs) + " |")

    # 3. compliance
    if f.asked.get("comp"):
        cf = compliance_figures(f)
        out += ["", "## 3. Compliance", "",
                "One output of each kind swept over its voltage from 0 V to VDD in VDD/360 steps (the others "
                "at their loads). The core's voltage is VDD less the bench's drop (douprim.biasbench.drops: "
                "the core's least VS for the sinks, its highest ib1 node for the sources, VDD - VSG11 for the "
                f"tail reference, half the supply for icm). The knee is where the current leaves {KNEE_BAND:.0%} "
                "of its value at the core's voltage (a sink: walking down; a source: walking up; interpolated "
                "between samples); the margin is the distance from the core's voltage to the knee. The sizer's "
                "figure (bias sizing document) is the core's voltage less the ACM VDSsat of the output device. "
                "icm's load waits for the common-mode loop: the sizer has no figure for it. 'By gds alone' is "
                f"{KNEE_BAND:.0%} of the current over the output's conductance at the core's voltage: where the "
                "margin is near it, the output's conductance, not its leaving saturation, sets the knee. V and mV.",
                "", "| corner | port | kind | core's voltage | current, uA | knee | margin | by gds alone | the sizer's |",
                "|---|---|---|---:|---:|---:|---:|---:|---:|"]
        for c in cs:
            for p in COMPLIANCE_PORTS:
                if (c, p) not in cf:
                    out.append(f"| {c} | {p} | {ks[p]} | | | {ref} | | | |")
                    continue
                k = cf[(c, p)]
                out.append(f"| {c} | {p} | {ks[p]} | {k['v_core']:.3f} | {_ua(k['i_core'])} | "
                           f"{k['knee']:.3f}{'' if k['bounded'] else ' (sweep end)'} | {_mv(k['margin'])} | "
                           f"{k['clm_v'] * 1e3:.0f} | {'none' if k['sizer'] is None else _mv(k['sizer'])} |")
        low = sorted(((k["margin"], c, p) for (c, p), k in cf.items() if k["margin"] < MARGIN_AIM_V))
        gds = sorted({p for (c, p), k in cf.items() if k["bounded"] and abs(k["margin"] / k["clm_v"] - 1) <= 0.1})
        out += ["", f"In {sum(1 for k in cf.values() if k['bounded'] and abs(k['margin'] / k['clm_v'] - 1) <= 0.1)} "
                f"of {len(cf)} rows the margin is within 10% of 'by gds alone' ({', '.join(gds) or 'none'}): there "
                f"the {KNEE_BAND:.0%} band is left through the output's conductance before the device leaves "
                "saturation, so the figure is a lower bound on the room to saturation, not the room itself."]
        out += ["", f"Margins under {MARGIN_AIM_V * 1e3:g} mV: " +
                ("none." if not low else "; ".join(f"{p} at {c} {_mv(m)}" for m, c, p in low) + ".")]

    # 4. line
    if f.asked.get("line"):
        lf = line_figures(f)
        lim = f.line_limit
        out += ["", "## 4. Line regulation", "",
                f"Each output over a DC sweep of VDD from {LINE_SWEEP[0]:g} down to {LINE_SWEEP[1]:g} V in "
                f"{abs(LINE_SWEEP[2]) * 1e3:g} mV steps (the loads ride on vdd, as the core's nodes do). The specification's row line_reg (stretch): bias "
                f"current line regulation, at most {lim:.0%}, VDD 1.6 V to 2.0 V, every corner; here the largest "
                "deviation of each output from its value at 1.8 V. The locked row's wording (the largest change "
                "of any bias current from 1.6 V to 2.0 V) may also be read as the span (greatest less least over "
                "the 1.8 V value); both are given. Each cell: the largest deviation, % (the deviation at 1.6 V / "
                "at 2.0 V).", "",
                "| port | " + " | ".join(cs) + " |", "|---|" + "---:|" * len(cs)]
        for p in ports:
            out.append(f"| {p} | " + " | ".join(
                f"{lf[c]['ports'][p]['dev'] * 100:.2f} ({lf[c]['ports'][p]['low'] * 100:+.2f} / "
                f"{lf[c]['ports'][p]['high'] * 100:+.2f})" if c in lf else ref for c in cs) + " |")
        out.append("| span, worst output | " + " | ".join(
            f"{lf[c]['worst_span'][1]['span'] * 100:.2f} ({lf[c]['worst_span'][0]})" if c in lf else ref
            for c in cs) + " |")
        out.append("| I(vdd), for reference | " + " | ".join(
            f"{lf[c]['idd']['dev'] * 100:.2f}" if c in lf else ref for c in cs) + " |")
        out.append("| a sink's voltage at 1.6 V (1.6 V less the drop), V | " + " | ".join(
            f"{1.6 - f.drops[c]['isnk1_a']:.3f}" for c in cs) + " |")
        src = [p for p in ports if ks[p] == "source"]
        if lf and src:
            w = max(((lf[c]["ports"][p]["dev"], c, p) for c in lf for p in src))
            out += ["", f"The PMOS sources, whose loads keep their source-drain voltage as VDD moves, are the "
                    f"references' own line regulation: at most {w[0]:.2%} ({w[2]}, {w[1]}). The sinks, the tail "
                    "references and icm sit at a fixed drop from vdd, so their voltage moves with VDD: their "
                    "figures are the output conductance over +-0.2 V and, at 1.6 V, the core's headroom (the "
                    "row above)."]
        out.append("")
        for c in cs:
            if c not in lf:
                out.append(f"- {c}: no sweep ({f.failed.get(('line', c), 'not run')}).")
                continue
            wp, wx = lf[c]["worst"]
            over = lf[c]["over"]
            oo = lf[c]["off_op"]
            out.append(f"- {c}: {'misses' if over else 'meets'} {lim:.0%} by the deviation (worst {wp} "
                       f"{wx['dev']:.2%} at {wx['at']:.2f} V)" + (f"; over: {', '.join(over)}" if over else "")
                       + f"; the span reading {'meets' if lf[c]['worst_span'][1]['span'] <= lim else 'misses'}; "
                       + ("no operating point to hold the sweep against." if oo is None else
                          f"the sweep's 1.8 V point is within {oo:.2%} of the operating point."))

    # 5. power-up
    if f.asked.get("ramp"):
        pf = power_figures(f)
        out += ["", "## 5. Power-up", "",
                "Supply ramps from 0 V (after 1 us at 0 V, every node from 0 V: uic) over 10 us and 1 ms, "
                "recorded to 100 us and 2 ms after the ramp's end, 20,000 points each. Settling time after the "
                f"ramp's end until an output stays within {SETTLE_BAND:.0%} of its operating-point value at "
                "that corner (section 1) to the end of the record; 'never': not within the record. The "
                f"operating point must be at least {HALF:g} of the typical nominal (the sizer at tt); the locked "
                f"project row startup asks {STARTUP_ROW_US:g} us (of the whole block's bench, not run here).", "",
                "| corner | ramp | least op / nominal | outputs never settled | slowest settled, us | "
                "ib1a_a over its op, last quarter | itail_a's PTAT part over its op, estimated |",
                "|---|---|---:|---|---:|---|---|"]
        for c in cs:
            for r in RAMPS:
                if (c, r) not in pf:
                    if ("ramp", c, r) in f.failed:
                        out.append(f"| {c} | {r * 1e6:g} us | {ref}: {f.failed[('ramp', c, r)]} | | | | |")
                    continue
                x = pf[(c, r)]
                if x["ref"] is None:
                    out.append(f"| {c} | {r * 1e6:g} us | no operating point at this corner | | | | |")
                    continue
                hp = min(x["half"].items(), key=lambda kv: (kv[1], kv[0]))
                nv = ("all" if len(x["never"]) == len(x["settle"]) else ", ".join(x["never"])) if x["never"] else "none"
                sl = "none" if x["slowest"] is None else f"{x['slowest'][0] * 1e6:.1f} ({x['slowest'][1]})"
                out.append(f"| {c} | {r * 1e6:g} us | {hp[1]:.2f} ({hp[0]}) | {nv} | {sl} | {_sw(x['flat'])} | "
                           f"{_sw(x['tail_ptat'])} |")
        out += ["", "The last two columns read the record's last quarter after the ramp (least-greatest over the "
                "operating point; the mean period of its upward crossings, counted past "
                f"+-{SWING_HYST:.1%} of it, in us and in the record's time steps): ib1a_a follows the flat loop "
                "(PD2's mirror); itail_a's PTAT part is itail_a less its flat part, the flat part taken as the "
                "sizer's flat share of itail_a at that corner scaled by ib1a_a over its operating point. A "
                "period of two time steps is a residual that changes sign at every step of the record; the "
                "trapezoidal rule's own ringing looked so in an earlier run of this study (the bench now "
                "integrates its ramps by Gear's method, named in its header), while a circuit's own "
                "oscillation keeps its period when the step changes (the two ramps' steps differ 27-fold).", "",
                "Settling times per output (us after the ramp's end):", "",
                "| corner | ramp | " + " | ".join(ports) + " |", "|---|---|" + "---:|" * len(ports)]
        for c in cs:
            for r in RAMPS:
                x = pf.get((c, r))
                if x is not None and x["ref"] is not None:
                    out.append(f"| {c} | {r * 1e6:g} us | " + " | ".join(_us(x["settle"][p]) for p in ports) + " |")

    # 5b. opened copy
    if f.asked.get("opened"):
        of = opened_figures(f)
        out += ["", "## 5b. The start-up branch opened (a study copy)", "",
                "A copy of cells/cci_bias.spice with NST's and NST2's instance lines removed (build/study/bias/opened/), the "
                "same ramps at " + ", ".join(OPEN_CORNERS) + f". Off means every output under {OFF_LIMIT:.0%} of "
                "its typical nominal from the ramp's end to the end of the record.", "",
                "| corner | ramp | off | greatest output after the ramp / nominal | last sample / nominal, worst | "
                f"first output past {OFF_LIMIT:.0%}, us from 0 |", "|---|---|---|---|---|---|"]
        for c in OPEN_CORNERS:
            for r in RAMPS:
                x = of.get((c, r))
                if x is None:
                    if ("opened", c, r) in f.failed:
                        out.append(f"| {c} | {r * 1e6:g} us | {ref}: {f.failed[('opened', c, r)]} | | | |")
                    continue
                pk = x["peak"]
                last = max(x["ports"].items(), key=lambda kv: (kv[1]["last"], kv[0]))
                fs = "none" if x["first"] is None else f"{x['first'][1]} at {x['first'][0] * 1e6:.1f}"
                out.append(f"| {c} | {r * 1e6:g} us | {'yes' if x['off'] else 'no'} | {pk[1]['peak']:.3g} ({pk[0]}) | "
                           f"{last[1]['last']:.3g} ({last[0]}) | {fs} |")

    # 6. by hand
    hf = hand_figures(f)
    out += ["", "## 6. Second opinions by hand", ""]
    if "ptat" not in hf:
        out.append("No tt operating point: no second opinion.")
    else:
        h = hf["ptat"]
        b = f.bias
        out += [f"PTAT branch at tt: the current in RP from the operating point's node voltages, (V(rb) - V(eb)) / "
                f"R = {h['dveb'] * 1e3:.2f} mV / {h['r'] / 1e3:.1f} kOhm = {h['sim'] * 1e9:.1f} nA, R being "
                f"{b.rp_units} x (xhigh_po_0p69 per um x {b.rp_l:g} um + head) from the kit's values at tt with the "
                "card's TC restored (douprim.fit.load_kit). By hand, phi_t ln N / R with N = "
                f"{b.n} and phi_t at 27 C (an ideal PNP): {h['hand'] * 1e9:.1f} nA; ratio {h['ratio']:.3f} "
                f"({'within' if h['ok'] else 'outside'} {HAND_PTAT_TOL:.0%}). The simulated delta-VEB is "
                f"{h['dveb'] / (acm.phi_t(27.0) * math.log(b.n)):.3f} phi_t ln N (the PNP's emission coefficient "
                f"and the loop's offset V(rb) - V(ea) = {h['offset'] * 1e3:+.2f} mV together).", ""]
        s = hf.get("slope")
        if s is not None:
            bad = s["bad"]
            left = ("Points left out: " + "; ".join(f"{t:g} C {x['status']} ({x['why']})" for t, x in bad.items())
                    + ". " if bad else "Every point was good. ")
            if "error" in s:
                out.append(f"Temperature slope: no figure ({s['error']}). " + left)
            else:
                hs = s["hand"]
                out += [f"Temperature slope at tt's process: operating points from {SCAN_TEMPS[0]:g} to "
                        f"{SCAN_TEMPS[-1]:g} C in 1 C steps (each header restoring the card's TC at its temperature; "
                        f"the loads are tt's drops at 27 C); the least-squares line of ln I over T through the "
                        f"{s['n']} good points ({s['t'][0]:g}-{s['t'][1]:g} C) gives d ln I / dT of {SLOPE_PORT} = "
                        f"{s['sim'] * 1e3:+.3f} per kK. " + left +
                        "A point is false when a node lies outside the rails or the tail current leaves "
                        f"{FALSE_RATIO[0]:g}-{FALSE_RATIO[1]:g} of its tt value; refused when the run reports an "
                        "error (douprim.spice.run). By hand, (1 - s)(1/T - tc_R) + s (dVEB/dT / VEB - tc_R) with s = "
                        f"{f.bias.tail_share:g}, T = {spice.corners()['tt']['temp'] + acm.T0_C:.2f} K, tc_R = the "
                        f"card's tc1 at tt ({f.kit_tt.xhigh_tc1:g} /K; tc2 left out) and the textbook dVEB/dT = "
                        f"(VEB - {BANDGAP_V:g} V) / T = {hs['dveb_dt'] * 1e3:.3f} mV/K at VEB = V(ea) at tt: PTAT "
                        f"part {hs['ptat'] * 1e3:+.3f}, VEB/R part {hs['flat'] * 1e3:+.3f}, the mix "
                        f"{hs['mix'] * 1e3:+.3f} per kK; simulated over hand {s['sim'] / hs['mix']:.3f} "
                        f"({'same sign and within' if s['ok'] else 'not within'} a factor {SLOPE_FACTOR:g}). The "
                        f"flat output ib1a_a moves {s['sim_flat'] * 1e3:+.3f} per kK (by hand {hs['flat'] * 1e3:+.3f}, "
                        "a small difference of two larger terms; not judged)."]
    if f.failed:
        out += ["", "## Runs that gave no figure", "", "| run | reason |", "|---|---|"]
        for k, w in f.failed.items():
            out.append(f"| {' '.join(_key(x) for x in k)} | {w} |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    import time
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--only", choices=["tt"], help="the tt points only (no ramps, no opened copy, no "
                    "temperature scan, no document)")
    ap.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    args = ap.parse_args(argv)
    if args.jobs < 1:
        ap.error("--jobs must be at least 1")
    corners = ["tt"] if args.only else list(spice.corners())
    start = time.monotonic()
    try:
        f = run_all(corners, args.jobs, ramps=not args.only, opened=not args.only, scan=not args.only)
        seconds = time.monotonic() - start
        text = report(f, None if args.only else seconds)
        v = verdicts(f)
    except (StudyError, spice.SimError, biasbench.BenchError, vdsat.RegionError, SizerError,
            cells.DesignError, fitmod.FitError, OSError) as exc:
        print(f"douprim.studies.bias_study: {exc}", file=sys.stderr)
        return 2
    return finish("douprim.studies.bias_study", text, DOC if not args.only else None, v, f" ({seconds:.0f} s)")


if __name__ == "__main__":
    sys.exit(main())
