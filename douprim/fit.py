"""The ACM fit on a fixed W/L grid at every locked corner, the kit's passive and PNP values per
corner, and the simulated gm/ID table (architecture, sections 2.3 and 3; design review,
findings R2, R8 and C7).

    python3 -m douprim.fit                  # seven decks, at most 4 at once; rewrites data/*.csv
    python3 -m douprim.fit --corners tt --no-write

One ngspice deck a corner (benches/fit.sp.j2), independent of any sizing: the grid is fixed
here (GRID_W x GRID_L, nfet_01v8 and pfet_01v8, nf=1). Run folders: build/fit/<corner>/.

The fit: for each corner, kind and grid point, IS_sq (specific current a square), n and VT0
(magnitudes, bulk-referred) of the ACM (douprim.acm; the dissertation's appendix A, eq. A1,
A2, A5-A7 with n constant), by Levenberg-Marquardt on ln(ID) over a stated range of current
a square (FIT_RANGE), with i_r included at the sweep's |VDS|. The sweep's source is at the
bulk, so VS = 0 and VD = |VDS|.

Writes (generated, committed; each names this generator in its '#' header):
  data/acm_fit.csv     one row a (corner, kind, grid point)
  data/kit_corners.csv one row a corner: poly resistors (xhigh_po with the card's body TC, which
                       every deck header restores: douprim.spice), MiM, PNP VEB, stack drift, the
                       card's tc1/tc2/tnom of that corner, then douprim.fitcaps's columns
                       (res_xhigh_po_5p73; the MOS gate oxide, overlap and drain junction)
  data/gmid.csv        gm/ID and VGS at 1 nA to 100 uA a square, 4 points a decade

Loaders for the sizer and the region check: load_fit, load_kit, load_gmid, row_for. Each fails
(FitError) on a missing file, a missing or extra column, a value that is not a finite number,
a missing corner or grid point.
"""
from __future__ import annotations

import argparse
import csv
import io
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from douprim import ROOT, acm, fitcaps, pdk, spice

DATA = ROOT / "data"
FIT_CSV = DATA / "acm_fit.csv"
KIT_CSV = DATA / "kit_corners.csv"
GMID_CSV = DATA / "gmid.csv"
RUNS = ROOT / "build" / "fit"
TEMPLATE = "fit.sp.j2"
COMMAND = "python3 -m douprim.fit"

KINDS = ("nfet", "pfet")
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
GRID_W = (0.5, 5.0)                     # um
GRID_L = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 20.0)   # um (20: the models' longest bin)
GRID = tuple((w, l) for w in GRID_W for l in GRID_L)
W_CLASS_EDGE = 1.0                      # um: w <= 1 takes the 0.5 row, else the 5 row
VDS = 1.0                               # |VDS| of the grid sweep, V
STEP = 0.005                            # V
FOLLOW_MAX = 2.2                        # |VGB| top of the followers' sweep, V
ISQ_FOLLOW = 50e-9                      # follower current a square, A
VSB_RANGE = (0.1, 0.6)                  # |VSB| over which n_vsb is averaged, V
FIT_RANGE = {"nfet": (10e-9, 100e-6), "pfet": (10e-9, 3e-6)}   # A a square (design review, finding C7)
MIN_POINTS = 8                          # a fit over fewer sweep points fails
GMID_DECADES = (-9, -4)                 # 1 nA to 100 uA a square
GMID_PER_DECADE = 4
# A a square a loaded gm/ID table must reach (points of the grid): nfet 10^-4.25 = 56 uA (M2's region),
# pfet 10^-5.5 = 3.2 uA (just past its fitted range)
GMID_MIN_TOP = {"nfet": 10 ** -4.25, "pfet": 10 ** -5.5}
RES_LENGTHS = (10, 40)                  # um
IRES = 1e-6                             # A through each resistor
CAPS = ((10, 10), (5, 5))               # um
FAC = 1e6                               # Hz
PNPS = (("w0p68", "sky130_fd_pr__pnp_05v5_W0p68L0p68"), ("w3p40", "sky130_fd_pr__pnp_05v5_W3p40L3p40"))
IPNP = (("1u", 1e-6), ("125n", 125e-9))
STACK = {"w": 0.5, "l": 8, "vs": 0.3, "vd": 1.5}
LM_MAX_ITER = 200
CARD = spice.CARD

FIT_COLUMNS = ["corner", "device", "w_um", "l_um", "is_sq_a", "n", "vt0_v", "n_vsb", "err_id_pct",
               "err_vg_mv", "range_lo_a", "range_hi_a", "points"]
KIT_COLUMNS = ["corner", "process", "temp_c", "res", "cap", "r_xhigh_0p69_per_um", "r_xhigh_0p69_head",
               "r_high_0p35_per_um", "r_high_0p35_head", "c_mim_area_f_per_um2", "c_mim_perim_f_per_um",
               "veb_w0p68_1u", "veb_w0p68_125n", "veb_w3p40_1u", "veb_w3p40_125n", "stack_drift",
               "xhigh_tc1", "xhigh_tc2", "xhigh_tnom"] + fitcaps.COLUMNS
GMID_COLUMNS = ["corner", "device", "w_um", "l_um", "id_per_sq_a", "vgs_v", "gm_over_id"]


class FitError(ValueError):
    """A sweep, a fit, a card line or a data file that cannot be used."""


# -- the ACM on numpy arrays (the same equations as douprim.acm; tests hold them equal) ----------
def i_of_v(v) -> tuple[np.ndarray, np.ndarray]:
    """(i, q): the normalised current at (VP - VS)/phi_t = v (acm.i_of_v on arrays) and
    q = sqrt(1 + i) - 1; q + ln q = v + 1, i = q^2 + 2q, Newton's method on x = ln q."""
    v = np.asarray(v, dtype=float)
    if not np.all(np.isfinite(v)):
        raise FitError("(VP - VS)/phi_t is not finite")
    a = v + 1.0
    x = np.where(a < 1.0, a, np.where(a > 2.0, np.log(np.maximum(a - np.log(np.maximum(a, 1.0)), 1e-300)), 0.0))
    for _ in range(100):
        q = np.exp(x)
        step = (x + q - a) / (1.0 + q)
        x = x - step
        if np.max(np.abs(step)) < 1e-14:
            break
    q = np.exp(x)
    return q * q + 2.0 * q, q


def _model(theta: np.ndarray, vg: np.ndarray, vds: float, pt: float):
    """ln(ID / (W/L)) of the ACM and its Jacobian in theta = (ln IS_sq, n, VT0)."""
    ln_is, n, vt0 = theta
    vf = (vg - vt0) / (n * pt)
    i_f, q_f = i_of_v(vf)
    i_r, q_r = i_of_v(vf - vds / pt)
    d = i_f - i_r
    if np.any(d <= 0):
        raise FitError("i_f - i_r is not positive: the model has no current there")
    g = 2.0 * (q_f - q_r) / d                     # d ln(i_f - i_r) / d vf  (di/dv = 2q)
    jac = np.column_stack([np.ones_like(vg), g * (-vf / n), g * (-1.0 / (n * pt))])
    return ln_is + np.log(d), jac


def model_id(is_sq: float, n: float, vt0: float, vg, w: float, l: float, temp_c: float, vds: float = VDS):
    """Drain current magnitude of the fitted ACM at |VGB| = vg (source at the bulk)."""
    ln_isq, _ = _model(np.array([math.log(is_sq), n, vt0]), np.asarray(vg, float), vds, acm.phi_t(temp_c))
    return np.exp(ln_isq) * w / l


def model_vg(is_sq: float, n: float, vt0: float, ids, w: float, l: float, temp_c: float, vds: float = VDS):
    """|VGB| at which the fitted ACM carries ids (source at the bulk, i_r included)."""
    pt = acm.phi_t(temp_c)
    ids = np.asarray(ids, float)
    if np.any(ids <= 0) or not np.all(np.isfinite(ids)):
        raise FitError("currents must be positive and finite")
    target = np.log(ids / (w / l))
    i_n = ids / (is_sq * w / l)
    q = i_n / (np.sqrt(1.0 + i_n) + 1.0)          # sqrt(1+i) - 1 without cancellation
    vg = vt0 + n * pt * (q - 1.0 + np.log(q))     # i_r left out: the start
    theta = np.array([math.log(is_sq), n, vt0])
    for _ in range(60):
        ln_m, jac = _model(theta, vg, vds, pt)
        step = (ln_m - target) / (-jac[:, 2])     # d ln ID / d vg = -d/d vt0
        vg = vg - step
        if np.max(np.abs(step)) < 1e-12:
            break
    return vg


# -- one device's fit --------------------------------------------------------------------------
@dataclass(frozen=True)
class DeviceFit:
    is_sq: float
    n: float
    vt0: float
    err_id_pct: float
    err_vg_mv: float
    lo: float          # current a square of the lowest and highest fitted point, A
    hi: float
    points: int
    iterations: int


def _start(vg: np.ndarray, isq: np.ndarray, pt: float) -> np.ndarray:
    """A start for the fit: for each trial IS_sq, VG = VT0 + n phi_t f(ID/IS) is linear in
    (VT0, n) (i_r left out); keep the trial with the least squared gate-voltage error."""
    best = None
    for ln_is in np.linspace(math.log(1e-10), math.log(1e-4), 121):
        i_n = isq / math.exp(ln_is)
        q = i_n / (np.sqrt(1.0 + i_n) + 1.0)
        f = pt * (q - 1.0 + np.log(q))
        a = np.column_stack([np.ones_like(f), f])
        coef, *_ = np.linalg.lstsq(a, vg, rcond=None)
        vt0, n = coef
        if not 0.5 < n < 5.0:
            continue
        err = float(np.sum((a @ coef - vg) ** 2))
        if best is None or err < best[0]:
            best = (err, np.array([ln_is, n, vt0]))
    if best is None:
        raise FitError("no start for the fit: no trial specific current gives a slope factor 0.5-5")
    return best[1]


def fit_device(vg, ids, w: float, l: float, temp_c: float, lo: float, hi: float, vds: float = VDS) -> DeviceFit:
    """Least squares on ln(ID) over the points whose current a square lies in [lo, hi]."""
    vg, ids = np.asarray(vg, float), np.asarray(ids, float)
    if vg.shape != ids.shape or vg.ndim != 1:
        raise FitError("gate voltages and currents differ in shape")
    if not (np.all(np.isfinite(vg)) and np.all(np.isfinite(ids))):
        raise FitError("a swept value is not finite")
    isq = ids / (w / l)
    sel = (isq >= lo) & (isq <= hi)
    npts = int(np.count_nonzero(sel))
    if npts < MIN_POINTS:
        raise FitError(f"the fitted range {lo:.3g}-{hi:.3g} A a square holds {npts} sweep points "
                       f"(at least {MIN_POINTS} needed)")
    x, y = vg[sel], np.log(isq[sel])
    if np.any(np.diff(x) <= 0) or np.any(np.diff(y) <= 0):
        raise FitError("the current does not rise with the gate voltage over the fitted range")
    pt = acm.phi_t(temp_c)
    theta = _start(x, isq[sel], pt)
    lam = 1e-3
    model, jac = _model(theta, x, vds, pt)
    r = model - y
    cost = float(r @ r)
    for it in range(1, LM_MAX_ITER + 1):
        jtj = jac.T @ jac
        grad = jac.T @ r
        while True:
            a = jtj + lam * np.diag(np.diag(jtj))
            try:
                delta = -np.linalg.solve(a, grad)
            except np.linalg.LinAlgError:
                lam *= 10.0
                if lam > 1e12:
                    raise FitError("the fit's normal equations are singular") from None
                continue
            trial = theta + delta
            if not 0.3 < trial[1] < 10.0:
                lam *= 10.0
            else:
                m2, j2 = _model(trial, x, vds, pt)
                r2 = m2 - y
                c2 = float(r2 @ r2)
                if c2 <= cost:
                    break
                lam *= 10.0
            if lam > 1e12:
                break
        if lam > 1e12:          # no step lowers the cost: a minimum
            break
        done = (cost - c2) <= 1e-12 * max(cost, 1e-300) and np.all(np.abs(delta) <= 1e-9 * (1 + np.abs(theta)))
        theta, model, jac, r, cost = trial, m2, j2, r2, c2
        lam = max(lam / 10.0, 1e-12)
        if done:
            break
    else:
        raise FitError(f"the fit did not settle in {LM_MAX_ITER} iterations")
    is_sq, n, vt0 = math.exp(theta[0]), float(theta[1]), float(theta[2])
    err_id = float(np.max(np.abs(np.expm1(r)))) * 100.0
    vg_m = model_vg(is_sq, n, vt0, ids[sel], w, l, temp_c, vds)
    err_vg = float(np.max(np.abs(vg_m - x))) * 1e3
    return DeviceFit(is_sq, n, vt0, err_id, err_vg, float(isq[sel][0]), float(isq[sel][-1]), npts, it)


def n_vsb(vg, vs, lo: float = VSB_RANGE[0], hi: float = VSB_RANGE[1]) -> float:
    """The follower's dVG/dVS averaged over VS in [lo, hi] (bulk-referred magnitudes): the secant
    (VG(hi) - VG(lo)) / (hi - lo), VG interpolated at each end."""
    vg, vs = np.asarray(vg, float), np.asarray(vs, float)
    if vg.shape != vs.shape or vg.size < 2 or not (np.all(np.isfinite(vg)) and np.all(np.isfinite(vs))):
        raise FitError("follower sweep: missing or non-finite values")
    if vs.max() < hi or vs.min() > lo:
        raise FitError(f"the follower's |VSB| spans {vs.min():.3f}-{vs.max():.3f} V, not {lo}-{hi} V")
    k0 = int(np.nonzero(vs <= lo)[0][-1])
    k1 = int(np.nonzero(vs >= hi)[0][0])
    if k1 <= k0 or np.any(np.diff(vs[k0:k1 + 1]) <= 0):
        raise FitError("the follower's |VSB| does not rise with its gate over the averaging range")
    seg_vs, seg_vg = vs[k0:k1 + 1], vg[k0:k1 + 1]
    return float((np.interp(hi, seg_vs, seg_vg) - np.interp(lo, seg_vs, seg_vg)) / (hi - lo))


def gmid_targets() -> np.ndarray:
    lo, hi = GMID_DECADES
    return 10.0 ** (lo + np.arange((hi - lo) * GMID_PER_DECADE + 1) / GMID_PER_DECADE)


def gmid_rows(vg, ids, w: float, l: float, targets=None) -> list[tuple[float, float, float]]:
    """(current a square, |VGS|, gm/ID) at each target the sweep reaches; gm/ID = d ln ID / d VGS
    (central differences on the sweep, interpolated). Fails when the lowest target is below
    the sweep's reach or the current does not rise over the range used."""
    targets = gmid_targets() if targets is None else np.asarray(targets, float)
    vg, ids = np.asarray(vg, float), np.asarray(ids, float)
    if vg.shape != ids.shape or vg.size < 3 or not (np.all(np.isfinite(vg)) and np.all(ids > 0)):
        raise FitError("gm/ID: missing, non-positive or non-finite values in the sweep")
    isq = ids / (w / l)
    if isq[0] > targets[0]:
        raise FitError(f"the sweep starts at {isq[0]:.3g} A a square, above {targets[0]:.3g}")
    start = int(np.nonzero(isq <= targets[0])[0][-1])
    lni = np.log(isq)
    if np.any(np.diff(lni[start:]) <= 0):
        raise FitError("the current does not rise with the gate voltage above the lowest target")
    slope = np.gradient(lni, vg)
    out = []
    for t in targets:
        if t > isq[-1]:
            break
        v = float(np.interp(math.log(t), lni[start:], vg[start:]))
        out.append((float(t), v, float(np.interp(v, vg, slope))))
    return out


def worst(rows: list[dict], key: str) -> dict:
    """The row with the greatest value of key; fails on no rows or a value that is not a number."""
    if not rows:
        raise FitError(f"no rows to pick the worst {key} from")
    best = None
    for r in rows:
        v = r[key]
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise FitError(f"{key} = {v!r} is not a finite number")
        if best is None or v > best[key]:
            best = r
    return best


# -- the card's xhigh_po body TC ---------------------------------------------------------------
def card_tc(text: str) -> tuple[float, float, float, float]:
    """douprim.spice.card_tc, its failure as a FitError."""
    try:
        return spice.card_tc(text)
    except spice.SimError as exc:
        raise FitError(str(exc)) from None


def xhigh_rs(header: str) -> float:
    """douprim.spice.xhigh_rs (the corner's sheet resistance before any TC), its failure as a FitError."""
    try:
        return spice.xhigh_rs(header)
    except spice.SimError as exc:
        raise FitError(str(exc)) from None


# -- the deck and its outputs ------------------------------------------------------------------
def sweep_points(vdd: float) -> int:
    return int(round(vdd / STEP)) + 1


def deck(name: str, corner: dict) -> str:
    vdd = corner["vdd"]
    grid = [{"w": w, "l": l, "ifollow": f"{ISQ_FOLLOW * w / l:.6g}"} for w, l in GRID]
    pnps = [{"name": f"{tag}_{itag}", "model": model, "i": f"{i:.6g}"} for tag, model in PNPS for itag, i in IPNP]
    return spice.bench_template(TEMPLATE).render(
        corner=name, process=corner["process"], temp=f"{corner['temp']:g}", res=corner["res"],
        header=spice.header(corner), grid=grid, vds=f"{VDS:g}", vdd=f"{vdd:g}", step=f"{STEP:g}",
        points=sweep_points(vdd), follow_max=f"{FOLLOW_MAX:g}", follow_points=sweep_points(FOLLOW_MAX),
        vsb_lo=f"{VSB_RANGE[0]:g}", vsb_hi=f"{VSB_RANGE[1]:g}", isq_follow=f"{ISQ_FOLLOW:g}",
        res_lengths=list(RES_LENGTHS), ires=f"{IRES:g}", caps=[list(c) for c in CAPS], fac=f"{FAC:g}",
        ipnp=[f"{i:g}" for _, i in IPNP], pnps=pnps, stack_w=f"{STACK['w']:g}", stack_l=f"{STACK['l']:g}",
        stack_vs=f"{STACK['vs']:g}", stack_vd=f"{STACK['vd']:g}", **fitcaps.devices())


def scalar_names() -> list[str]:
    out = [f"r_{k}_{l}" for l in RES_LENGTHS for k in ("xhigh", "high", "x5p73")]
    out += [f"veb_{tag}_{itag}" for tag, _ in PNPS for itag, _ in IPNP]
    out += ["i_stack_par", "i_stack_ser"] + [f"c_mim_{c[0]}" for c in CAPS]
    out += ["npts_nfet", "npts_pfet", "npts_nfol", "npts_pfol"] + fitcaps.prints()
    return out


def read_sweep(path: Path, names: list[str], rows: int) -> dict:
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name. Fails on a missing file,
    a header that is not the one asked for, a row count other than `rows`, a short row or a
    value that is not a finite number."""
    if not path.is_file():
        raise FitError(f"{path}: no sweep file")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if not lines:
        raise FitError(f"{path}: empty sweep")
    head = lines[0].split()
    if head[1:] != names:
        raise FitError(f"{path}: columns {head} are not the scale and {names}")
    body = lines[1:]
    if len(body) != rows:
        raise FitError(f"{path}: {len(body)} rows, the deck asked for {rows}")
    data = np.empty((rows, len(head)))
    for k, ln in enumerate(body):
        words = ln.split()
        if len(words) != len(head):
            raise FitError(f"{path}: row {k + 1} has {len(words)} values, not {len(head)}")
        try:
            data[k] = [float(x) for x in words]
        except ValueError:
            raise FitError(f"{path}: row {k + 1} holds a value that is not a number: {ln.strip()!r}") from None
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return {n: data[:, i + 1] for i, n in enumerate(names)}


def run_corner(name: str, corner: dict | None = None, folder: Path | None = None) -> dict:
    """Run one corner's deck; return its printed values and its four sweeps."""
    corner = corner or spice.corners()[name]
    folder = folder or RUNS / name
    for stale in ("nfet.txt", "pfet.txt", "nfol.txt", "pfol.txt"):
        (folder / stale).unlink(missing_ok=True)
    vals = spice.run(deck(name, corner), folder, scalar_names())
    n_grid, n_fol = sweep_points(corner["vdd"]), sweep_points(FOLLOW_MAX)
    for key, want in (("npts_nfet", n_grid), ("npts_pfet", n_grid), ("npts_nfol", n_fol), ("npts_pfol", n_fol)):
        if int(round(vals[key])) != want:
            raise FitError(f"{name}: {key} = {vals[key]:g}, the deck asked for {want}")
    ids = ["vg"] + [f"id{k}" for k in range(len(GRID))]
    vss = ["vg"] + [f"vs{k}" for k in range(len(GRID))]
    return {"name": name, "corner": corner, "values": vals, "folder": folder,
            "nfet": read_sweep(folder / "nfet.txt", ids, n_grid), "pfet": read_sweep(folder / "pfet.txt", ids, n_grid),
            "nfol": read_sweep(folder / "nfol.txt", vss, n_fol), "pfol": read_sweep(folder / "pfol.txt", vss, n_fol)}


def analyse(run: dict) -> tuple[list[dict], dict, list[dict]]:
    """Fit rows, the kit row and the gm/ID rows of one corner's run."""
    name, corner, temp = run["name"], run["corner"], run["corner"]["temp"]
    fits, gm = [], []
    for kind in KINDS:
        sw, fol = run[kind], run["nfol" if kind == "nfet" else "pfol"]
        lo, hi = FIT_RANGE[kind]
        for k, (w, l) in enumerate(GRID):
            where = f"{name} {kind} {w:g}/{l:g}"
            try:
                f = fit_device(sw["vg"], sw[f"id{k}"], w, l, temp, lo, hi)
                nv = n_vsb(fol["vg"], fol[f"vs{k}"])
                rows = gmid_rows(sw["vg"], sw[f"id{k}"], w, l)
            except (FitError, acm.AcmError) as exc:
                raise FitError(f"{where}: {exc}") from None
            fits.append({"corner": name, "device": kind, "w_um": w, "l_um": l, "is_sq_a": f.is_sq, "n": f.n,
                         "vt0_v": f.vt0, "n_vsb": nv, "err_id_pct": f.err_id_pct, "err_vg_mv": f.err_vg_mv,
                         "range_lo_a": f.lo, "range_hi_a": f.hi, "points": f.points})
            gm += [{"corner": name, "device": kind, "w_um": w, "l_um": l, "id_per_sq_a": t, "vgs_v": v,
                    "gm_over_id": g} for t, v, g in rows]
    v = run["values"]
    kit = {"corner": name, "process": corner["process"], "temp_c": temp, "res": corner["res"], "cap": corner["cap"]}
    for tag, key in (("r_xhigh_0p69", "xhigh"), ("r_high_0p35", "high"), ("r_xhigh_5p73", "x5p73")):
        (l1, l2) = RES_LENGTHS
        per_um = (v[f"r_{key}_{l2}"] - v[f"r_{key}_{l1}"]) / (l2 - l1)
        kit[f"{tag}_per_um"] = per_um
        kit[f"{tag}_head"] = v[f"r_{key}_{l1}"] - per_um * l1
    (a1, b1), (a2, b2) = CAPS
    c1, c2 = v[f"c_mim_{a1}"], v[f"c_mim_{a2}"]
    m = np.array([[a1 * b1, 2 * (a1 + b1)], [a2 * b2, 2 * (a2 + b2)]], float)
    area, perim = np.linalg.solve(m, [c1, c2])
    kit["c_mim_area_f_per_um2"], kit["c_mim_perim_f_per_um"] = float(area), float(perim)
    for tag, _ in PNPS:
        for itag, _ in IPNP:
            kit[f"veb_{tag}_{itag}"] = v[f"veb_{tag}_{itag}"]
    kit["stack_drift"] = (v["i_stack_par"] / v["i_stack_ser"]) / 16.0
    a, b, tc2, tnom = card_tc(pdk.kit_file(CARD).read_text())
    rs = xhigh_rs(spice.header(corner))
    kit["xhigh_tc1"], kit["xhigh_tc2"], kit["xhigh_tnom"] = a + b * rs, tc2, tnom
    bad = [k for k, x in kit.items() if isinstance(x, float) and not math.isfinite(x)]
    if bad:
        raise FitError(f"{name}: kit values not finite: {bad}")
    return fits, kit_caps(name, kit, v), gm


def kit_caps(name: str, kit: dict, values: dict) -> dict:
    """The kit row with douprim.fitcaps's MOS columns added from the printed values; fails (FitError,
    naming the corner and the column) on a value not printed, or a column of douprim.fitcaps that is
    not finite and positive."""
    try:
        out = dict(kit, **fitcaps.mos_values(name, values))
        fitcaps.check(name, out)
    except fitcaps.CapsError as exc:
        raise FitError(str(exc)) from None
    return out


# -- files -------------------------------------------------------------------------------------
def csv_value(x) -> str:
    """A value as the generated tables write it (six significant digits)."""
    if isinstance(x, str):
        return x
    if isinstance(x, int):
        return str(x)
    return f"{x:.6g}"


def _header(what: str, names: list[str], extra: list[str]) -> str:
    lines = [f"generated by douprim.fit ({COMMAND}, make fit); do not edit",
             f"{what}",
             f"decks: benches/fit.sp.j2, one a corner ({', '.join(names)}), run folders build/fit/<corner>/",
             f"grid: nfet_01v8 and pfet_01v8, W {', '.join(f'{w:g}' for w in GRID_W)} um x "
             f"L {', '.join(f'{l:g}' for l in GRID_L)} um, nf=1, |VDS| {VDS:g} V, source and bulk together, "
             f"|VGS| 0 to 1.8 V in {STEP * 1e3:g} mV steps (dc sweep)"] + extra
    return "".join(f"# {ln}\n" for ln in lines)


def write_csv(path: Path, header: str, columns: list[str], rows: list[dict]):
    buf = io.StringIO()
    buf.write(header)
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(columns)
    for r in rows:
        w.writerow([csv_value(r[c]) for c in columns])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(buf.getvalue())


def fit_header(names: list[str]) -> str:
    return _header(
        "ACM fit (douprim.acm, dissertation appendix A, eq. A1, A2, A5-A7, n constant): IS_sq, n, VT0 "
        "(magnitudes, bulk-referred) by Levenberg-Marquardt on ln(ID), i_r included at |VDS|",
        names,
        [f"fitted range of current a square: nfet {FIT_RANGE['nfet'][0]:g}-{FIT_RANGE['nfet'][1]:g} A, "
         f"pfet {FIT_RANGE['pfet'][0]:g}-{FIT_RANGE['pfet'][1]:g} A (design review, finding C7), clipped to what "
         "the sweep reaches; range_lo_a/range_hi_a are the lowest and highest fitted points, points their count",
         "err_id_pct: largest |ID_fit/ID_sim - 1| over the fitted points; err_vg_mv: largest gate-voltage "
         "error at equal current there",
         f"n_vsb: source follower at {ISQ_FOLLOW * 1e9:g} nA a square, dVG/dVS averaged over |VSB| "
         f"{VSB_RANGE[0]:g}-{VSB_RANGE[1]:g} V (|VGB| swept 0 to {FOLLOW_MAX:g} V)"])


def kit_header(names: list[str]) -> str:
    return _header(
        "the kit's passives, PNPs, stack drift and MOS capacitances per corner (operating point and AC of the "
        "same decks)",
        names,
        [f"resistors with {IRES * 1e6:g} uA through, r1 and body at 0 V, at L = {RES_LENGTHS[0]} and "
         f"{RES_LENGTHS[1]} um: R = per_um * L + head (head: R at L -> 0, both ends together); ohm",
         "ngspice drops the xhigh_po body's TC (architecture, section 2.3); every deck's header restores it "
         "(douprim.spice.xhigh_tc_lines), so the xhigh_po resistances are with the card's TC at the corner's "
         "temperature; xhigh_tc1/tc2/tnom are the card's (models_resistors.spice, .model resbody) with the "
         "corner's sheet resistance, for the sizer to divide out where it shows f_u without the TC",
         f"MiM cap_mim_m3_1 of {CAPS[0][0]}x{CAPS[0][1]} and {CAPS[1][0]}x{CAPS[1][1]} um, AC at "
         f"{FAC / 1e6:g} MHz, C = |I|/(2 pi f V) = area * A + perim * P",
         "PNPs diode-connected (base and collector at 0 V): VEB at 1 uA and 125 nA, V",
         f"stack_drift: (I of 4 nfet {STACK['w']:g}/{STACK['l']:g} in parallel / I of 4 in series) / 16, gates "
         f"at 1.8 V, source {STACK['vs']:g} V, drain {STACK['vd']:g} V, bulk 0 V (1.0 in the long-channel model)"]
        + fitcaps.header_lines())


def gmid_short(gms: list[dict], names: list[str]) -> list[str]:
    """Per kind and corner, the devices whose table stops below the top target, and where."""
    top = gmid_targets()[-1]
    out = []
    for kind in KINDS:
        for c in names:
            tops = []
            for w, l in GRID:
                rows = [g["id_per_sq_a"] for g in gms if (g["corner"], g["device"], g["w_um"], g["l_um"]) == (c, kind, w, l)]
                if rows and rows[-1] < top * (1 - 1e-9):
                    tops.append(rows[-1])
            if tops:
                span = f"{min(tops):.3g}" if min(tops) == max(tops) else f"{min(tops):.3g}-{max(tops):.3g}"
                out.append(f"{kind} {c} {len(tops)} of {len(GRID)} devices (highest row {span} A)")
    return out


def gmid_header(names: list[str], short: list[str]) -> str:
    extra = [f"gm/ID = d ln(ID)/d VGS (central differences on the sweep, interpolated) and |VGS| at currents a "
             f"square of 1e{GMID_DECADES[0]} to 1e{GMID_DECADES[1]} A, {GMID_PER_DECADE} points a decade; "
             "a current the sweep does not reach at |VGS| = 1.8 V has no row"]
    if short:
        extra.append(f"stopping short of 1e{GMID_DECADES[1]} A a square at |VGS| = 1.8 V: " + "; ".join(short))
    return _header("simulated gm/ID table (design review, finding C7)", names, extra)


# -- loaders -----------------------------------------------------------------------------------
@dataclass(frozen=True)
class FitRow:
    corner: str
    device: str
    w_um: float
    l_um: float
    is_sq_a: float
    n: float
    vt0_v: float
    n_vsb: float
    err_id_pct: float
    err_vg_mv: float
    range_lo_a: float
    range_hi_a: float
    points: int


@dataclass(frozen=True)
class KitRow:
    corner: str
    process: str
    temp_c: float
    res: str
    cap: str
    r_xhigh_0p69_per_um: float
    r_xhigh_0p69_head: float
    r_high_0p35_per_um: float
    r_high_0p35_head: float
    c_mim_area_f_per_um2: float
    c_mim_perim_f_per_um: float
    veb_w0p68_1u: float
    veb_w0p68_125n: float
    veb_w3p40_1u: float
    veb_w3p40_125n: float
    stack_drift: float
    xhigh_tc1: float
    xhigh_tc2: float
    xhigh_tnom: float
    r_xhigh_5p73_per_um: float      # douprim.fitcaps.COLUMNS from here on
    r_xhigh_5p73_head: float
    cox_nfet_f_per_um2: float
    cov_nfet_f_per_um: float
    cj_nfet_f_per_um2: float
    cjsw_nfet_f_per_um: float
    cox_pfet_f_per_um2: float
    cov_pfet_f_per_um: float
    cj_pfet_f_per_um2: float
    cjsw_pfet_f_per_um: float


@dataclass(frozen=True)
class GmidTable:
    corner: str
    device: str
    w_um: float
    l_um: float
    id_per_sq_a: tuple
    vgs_v: tuple
    gm_over_id: tuple

    def at(self, id_per_sq: float) -> tuple[float, float]:
        """(|VGS|, gm/ID) at a current a square inside the table (log interpolation)."""
        if not self.id_per_sq_a[0] <= id_per_sq <= self.id_per_sq_a[-1]:
            raise FitError(f"{id_per_sq:g} A a square is outside the table's "
                           f"{self.id_per_sq_a[0]:g}-{self.id_per_sq_a[-1]:g} A ({self.corner} {self.device} "
                           f"{self.w_um:g}/{self.l_um:g})")
        x = np.log(self.id_per_sq_a)
        return (float(np.interp(math.log(id_per_sq), x, self.vgs_v)),
                float(np.interp(math.log(id_per_sq), x, self.gm_over_id)))


def read_table(path: Path, columns: list[str]) -> list[dict]:
    """The rows of a generated CSV ('#' comment lines first, then exactly these columns) as
    dicts of strings; fails on a missing file, other columns, or a line of another length."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no such file (python3 -m douprim.fit writes it)")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    if not lines:
        raise FitError(f"{path}: no column line")
    rows = list(csv.reader(lines))
    head = rows[0]
    if head != columns:
        missing = [c for c in columns if c not in head]
        extra = [c for c in head if c not in columns]
        raise FitError(f"{path}: columns differ (missing {missing}, extra {extra}, or out of order)")
    out = []
    for k, r in enumerate(rows[1:], start=2):
        if len(r) != len(columns):
            raise FitError(f"{path}: data line {k} has {len(r)} values, not {len(columns)}")
        out.append(dict(zip(columns, r)))
    if not out:
        raise FitError(f"{path}: no data rows")
    return out


def _typed(cls, raw: dict, path: Path):
    vals = {}
    for f in fields(cls):
        s = raw[f.name].strip()
        if f.type == "str":
            if not s:
                raise FitError(f"{path}: empty {f.name}")
            vals[f.name] = s
            continue
        try:
            x = int(s) if f.type == "int" else float(s)
        except ValueError:
            raise FitError(f"{path}: {f.name} = {s!r} is not a number") from None
        if not math.isfinite(x):
            raise FitError(f"{path}: {f.name} = {s!r} is not finite")
        vals[f.name] = x
    return cls(**vals)


def _corner_names(corners) -> list[str]:
    return list(spice.corners()) if corners is None else list(corners)


def _check_key(row, path: Path):
    if row.device not in KINDS:
        raise FitError(f"{path}: unknown device {row.device!r}")
    if (row.w_um, row.l_um) not in GRID:
        raise FitError(f"{path}: {row.w_um:g}/{row.l_um:g} is not a grid point")


def _check_complete(keys, path: Path, corners: list[str]):
    want = {(c, k, w, l) for c in corners for k in KINDS for w, l in GRID}
    missing = sorted(want - set(keys))
    if missing:
        raise FitError(f"{path}: missing {len(missing)} corner/grid rows, e.g. {missing[0]}")
    extra = sorted({k[0] for k in keys} - set(corners))
    if extra:
        raise FitError(f"{path}: corners not in the locked list: {extra}")


def load_fit(path: Path = FIT_CSV, corners=None) -> dict:
    """(corner, device, w_um, l_um) -> FitRow."""
    path, names = Path(path), _corner_names(corners)
    out = {}
    for raw in read_table(path, FIT_COLUMNS):
        row = _typed(FitRow, raw, path)
        _check_key(row, path)
        if not (row.is_sq_a > 0 and row.n > 0 and row.points > 0 and 0 < row.range_lo_a < row.range_hi_a):
            raise FitError(f"{path}: {row.corner} {row.device} {row.w_um:g}/{row.l_um:g} has a non-physical value")
        key = (row.corner, row.device, row.w_um, row.l_um)
        if key in out:
            raise FitError(f"{path}: {key} appears twice")
        out[key] = row
    _check_complete(out, path, names)
    return out


def load_kit(path: Path = KIT_CSV, corners=None) -> dict:
    """corner -> KitRow."""
    path, names = Path(path), _corner_names(corners)
    out = {}
    for raw in read_table(path, KIT_COLUMNS):
        row = _typed(KitRow, raw, path)
        if row.corner in out:
            raise FitError(f"{path}: corner {row.corner} appears twice")
        out[row.corner] = row
    missing = [c for c in names if c not in out]
    extra = [c for c in out if c not in names]
    if missing or extra:
        raise FitError(f"{path}: corners missing {missing}, not in the locked list {extra}")
    return out


def load_gmid(path: Path = GMID_CSV, corners=None) -> dict:
    """(corner, device, w_um, l_um) -> GmidTable. Each table starts at 1 nA a square and holds the
    4-a-decade currents without a gap, at least up to GMID_MIN_TOP of its kind."""
    path, names = Path(path), _corner_names(corners)
    cols = {}
    for raw in read_table(path, GMID_COLUMNS):
        key = (raw["corner"].strip(), raw["device"].strip())
        try:
            w, l, i, v, g = (float(raw[c]) for c in GMID_COLUMNS[2:])
        except ValueError:
            raise FitError(f"{path}: a value of {key} is not a number") from None
        if not all(math.isfinite(x) for x in (w, l, i, v, g)):
            raise FitError(f"{path}: a value of {key} is not finite")
        if key[1] not in KINDS or (w, l) not in GRID:
            raise FitError(f"{path}: {key} {w:g}/{l:g} is not a grid device")
        cols.setdefault(key + (w, l), []).append((i, v, g))
    _check_complete(cols, path, names)
    targets = gmid_targets()
    out = {}
    for key, rows in cols.items():
        cur = np.array([r[0] for r in rows])
        need = int(np.count_nonzero(targets <= GMID_MIN_TOP[key[1]] * (1 + 1e-6)))
        if len(rows) < need or len(rows) > len(targets) or not np.allclose(cur, targets[:len(rows)], rtol=1e-4):
            raise FitError(f"{path}: {key}: the currents are not the 4-a-decade grid from 1 nA up to at least "
                           f"{GMID_MIN_TOP[key[1]]:.3g} A a square")
        out[key] = GmidTable(*key, tuple(cur), tuple(r[1] for r in rows), tuple(r[2] for r in rows))
    return out


def grid_length(l: float, grid=GRID_L) -> float:
    """The grid's length for a unit of length l: l itself when it is a grid length; the longest
    grid length when l is longer (units in series: the long-channel ACM's VT0, n and IS per square
    settle with L); otherwise FitError. The one rule the sizer and the region check share."""
    grid = tuple(grid)
    g = [x for x in grid if abs(x - l) <= 1e-9]
    if g:
        return g[0]
    if grid and l > max(grid):
        return max(grid)
    raise FitError(f"L = {l:g} um is neither a fit grid length {grid} nor longer than the grid")


def row_for(fit: dict, corner: str, device: str, w: float, l: float) -> FitRow:
    """The grid row for a device of W x L um: the same L exactly, and the W class (w <= 1 um: the
    0.5 um row, else the 5 um row)."""
    if device not in KINDS:
        raise FitError(f"unknown device {device!r} (one of {KINDS})")
    if not (isinstance(w, (int, float)) and w > 0 and math.isfinite(w)):
        raise FitError(f"W = {w!r} um is not a positive width")
    lg = [g for g in GRID_L if abs(g - l) <= 1e-9]
    if not lg:
        raise FitError(f"L = {l!r} um is not a grid length {GRID_L}")
    wg = GRID_W[0] if w <= W_CLASS_EDGE else GRID_W[1]
    try:
        return fit[(corner, device, wg, lg[0])]
    except KeyError:
        raise FitError(f"no fit row for {corner} {device} {wg:g}/{lg[0]:g}") from None


def residuals(spec: str) -> int:
    """Print one grid device's fit error at the 4-a-decade currents of its fitted range."""
    parts = spec.split(":")
    if len(parts) != 4:
        raise FitError(f"--residuals wants CORNER:KIND:W:L, not {spec!r}")
    name, kind, w, l = parts[0], parts[1], float(parts[2]), float(parts[3])
    if kind not in KINDS or (w, l) not in GRID or name not in spice.corners():
        raise FitError(f"{spec}: not a corner, kind and grid point")
    run = run_corner(name, folder=RUNS / f"{name}_residuals")
    k, temp = GRID.index((w, l)), run["corner"]["temp"]
    sw = run[kind]
    f = fit_device(sw["vg"], sw[f"id{k}"], w, l, temp, *FIT_RANGE[kind])
    print(f"{name} {kind} {w:g}/{l:g}: IS_sq {f.is_sq:.4g} A, n {f.n:.4f}, VT0 {f.vt0:.4f} V over "
          f"{f.lo:.3g}-{f.hi:.3g} A a square ({f.points} points)")
    print("I a square (A)   |VGS| sim (V)   ID fit/sim - 1 (%)   VG fit - sim (mV)")
    lni = np.log(sw[f"id{k}"] / (w / l))
    for t in gmid_targets():
        if not f.lo <= t <= f.hi:
            continue
        vg = float(np.interp(math.log(t), lni, sw["vg"]))
        e_i = float(model_id(f.is_sq, f.n, f.vt0, [vg], w, l, temp)[0] / (t * w / l) - 1) * 100
        e_v = float(model_vg(f.is_sq, f.n, f.vt0, [t * w / l], w, l, temp)[0] - vg) * 1e3
        print(f"{t:12.3g}   {vg:13.4f}   {e_i:+18.1f}   {e_v:+17.1f}")
    return 0


# -- main --------------------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default=None, help="comma-separated corners (default: all locked corners)")
    ap.add_argument("--jobs", type=int, default=4, help="ngspice runs at once (at most 4)")
    ap.add_argument("--no-write", action="store_true", help="print only; leave data/ as it is")
    ap.add_argument("--residuals", metavar="CORNER:KIND:W:L",
                    help="run one corner only and print one grid device's fit error along its range")
    args = ap.parse_args(argv)
    if args.residuals:
        try:
            return residuals(args.residuals)
        except (FitError, spice.SimError, pdk.PdkError, ValueError) as exc:
            print(f"douprim.fit: {exc}", file=sys.stderr)
            return 1
    allc = spice.corners()
    names = list(allc) if args.corners is None else args.corners.split(",")
    unknown = [n for n in names if n not in allc]
    if unknown:
        print(f"douprim.fit: unknown corners {unknown}", file=sys.stderr)
        return 2
    if not args.no_write and names != list(allc):
        print("douprim.fit: the data files need every locked corner; use --no-write for a subset", file=sys.stderr)
        return 2
    try:
        with ThreadPoolExecutor(max(1, min(args.jobs, 4))) as pool:
            runs = list(pool.map(run_corner, names))
        fits, kits, gms = [], [], []
        for r in runs:
            f, k, g = analyse(r)
            fits += f
            kits.append(k)
            gms += g
    except (FitError, spice.SimError, pdk.PdkError) as exc:
        print(f"douprim.fit: {exc}", file=sys.stderr)
        return 1
    print("corner          device  W/L       IS_sq (A)   n      VT0 (V)  n_vsb  err_ID %  err_VG mV  "
          "range (A/sq)       points")
    for r in fits:
        print(f"{r['corner']:15s} {r['device']:6s}  {r['w_um']:g}/{r['l_um']:<6g} {r['is_sq_a']:.4g}  "
              f"{r['n']:.3f}  {r['vt0_v']:.4f}   {r['n_vsb']:.3f}  {r['err_id_pct']:7.2f}  {r['err_vg_mv']:8.2f}  "
              f"{r['range_lo_a']:.3g}-{r['range_hi_a']:.3g}  {r['points']}")
    print()
    for k in kits:
        print(", ".join(f"{c}={csv_value(k[c])}" for c in KIT_COLUMNS))
    print()
    short = gmid_short(gms, names)
    for kind in KINDS:
        rows = [r for r in fits if r["device"] == kind]
        wi, wv = worst(rows, "err_id_pct"), worst(rows, "err_vg_mv")
        clipped = [r for r in rows if r["range_hi_a"] < FIT_RANGE[kind][1] / 10 ** (1 / 8)]
        print(f"{kind}: worst current error {wi['err_id_pct']:.2f} % ({wi['corner']} {wi['w_um']:g}/{wi['l_um']:g}); "
              f"worst gate-voltage error {wv['err_vg_mv']:.2f} mV ({wv['corner']} {wv['w_um']:g}/{wv['l_um']:g}); "
              f"fitted range {FIT_RANGE[kind][0]:g}-{FIT_RANGE[kind][1]:g} A a square"
              + (f", top not reached in {len(clipped)} rows" if clipped else ""))
    print(f"gm/ID tables stopping short of {gmid_targets()[-1]:g} A a square: " + ("; ".join(short) or "none"))
    if not args.no_write:
        write_csv(FIT_CSV, fit_header(names), FIT_COLUMNS, fits)
        write_csv(KIT_CSV, kit_header(names), KIT_COLUMNS, kits)
        write_csv(GMID_CSV, gmid_header(names, short), GMID_COLUMNS, gms)
        print(f"wrote {FIT_CSV.relative_to(ROOT)}, {KIT_CSV.relative_to(ROOT)}, {GMID_CSV.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
