"""The kit's values for the core's degeneration resistor of wide res_xhigh_po and for a closed-form
bandwidth condition on the core's load-mirror node: res_xhigh_po_5p73 per um and head, and per
corner and kind (nfet_01v8, pfet_01v8) the gate oxide's capacitance a square um, the gate overlap
a um of width, and the drain junction a square um and a um of perimeter. Called by douprim.fit:
its deck (benches/fit.sp.j2, one a corner) holds these devices beside its grid, and its kit file
(data/kit_corners.csv) holds these columns after its own.

What the deck does (its operating point only; ngspice's own BSIM4 values, printed as
@m.<instance>.m<model>[<value>], the device inside the kit's subckt):
- res_xhigh_po_5p73 at douprim.fit.RES_LENGTHS with douprim.fit.IRES through, r1 and body at 0 V,
  as the 0p69: R = per_um * L + head (douprim.fit computes both exactly as for the 0p69).
- Gate: one device a length of GATE_L at GATE_W, nf=1, in strong inversion with VDS = 0 (nfet: gate
  at the corner's vdd, drain, source and bulk at 0 V; pfet: gate at 0 V, drain, source and bulk at
  vdd). ngspice's cgg of BSIM4 is the intrinsic part only; the overlaps (cgso, cgdo: the card's
  cgso/cgdo with its fringe cf, and cgsl's bias-dependent part) are printed apart. The gate's total
  is taken as cgg + cgso + cgdo (as the core's hand poles count a gate; cgbo, 1e-13 F/m of length
  or less, is left out). Ctot = C'ox W L + 2 C_ov W at the two lengths gives C'ox and C_ov.
  The kit's relation: C_ov = cgso/W - C'ox dlc (BSIM4's capacitive length is L - 2 dlc; the card's
  dlc is 9.88 nm for nfet_01v8 and -3 nm for pfet_01v8 in the bins of these two lengths at W = 10),
  so C_ov is not the printed cgso a um: at tt about 0.67 of it for nfet, 1.4 times for pfet.
- Drain junction: two devices off (VGS = 0), GATE_W wide and JUNCTION_L long, the drain
  reverse-biased by VJ to the bulk, drain strips of JUNCTION_STRIPS drawn (ad = s W, pd = 2 (W + s),
  as douprim.primitives draws a strip of douprim.pdk.DIFF_STRIP), source ad/pd left at 0:
  capbd = CJ ad + CJSW pd at the two gives CJ and CJSW at VJ reverse. The kit's relation (permod =
  1): capbd = cj ad + cjsw (pd - W) + cjswg W, the gate edge W on the gate-edge sidewall; with both
  devices at one W that edge's share lands in CJSW, so CJSW is the per-um value of a drain whose
  perimeter is about 2 W + 2 s as drawn, the gate edge taken in.

Every column must come out finite and positive, or the fit fails (CapsError, which douprim.fit
turns into its FitError) naming the corner and the column; a value the deck did not print fails
the same way. What was run: the deck at every locked corner (python3 -m douprim.fit); what was not:
any AC check of these capacitances, any bias but the one above.
"""
from __future__ import annotations

import math

import numpy as np

from douprim import pdk

KINDS = ("nfet", "pfet")
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
GATE_W = 10.0                                   # um
GATE_L = (10.0, 2.0)                            # um
JUNCTION_L = 1.0                                # um
JUNCTION_STRIPS = (pdk.DIFF_STRIP, 10 * pdk.DIFF_STRIP)   # um: drain strip lengths
VJ = 0.5                                        # V of drain reverse bias
GATE_PARTS = ("cgg", "cgso", "cgdo")
RES_COLUMNS = ["r_xhigh_5p73_per_um", "r_xhigh_5p73_head"]
MOS_COLUMNS = [f"{q}_{k}_{u}" for k in KINDS for q, u in
               (("cox", "f_per_um2"), ("cov", "f_per_um"), ("cj", "f_per_um2"), ("cjsw", "f_per_um"))]
COLUMNS = RES_COLUMNS + MOS_COLUMNS
CONDITION = 1e-9                                # least |det| / (norm of the rows' product) of a 2x2 solve


class CapsError(ValueError):
    """A value the deck did not print, or a column that is not finite and positive."""


def path(kind: str, role: str, k: int) -> str:
    """The ngspice path of one device (role 'g' gate, 'j' junction; k its index)."""
    return f"m.xc{role}{kind[0]}{k}.m{MODELS[kind]}".lower()


def junction_geometry(strip: float, w: float = GATE_W) -> tuple[float, float]:
    """(ad um2, pd um) of a drain strip of length strip on a device w wide."""
    return strip * w, 2.0 * (w + strip)


def devices() -> dict:
    """The deck's instances: gate devices and junction devices, with their nets."""
    gate, junction = [], []
    for kind in KINDS:
        on = ("0", "vtop", "0", "0") if kind == "nfet" else ("vtop", "0", "vtop", "vtop")
        off = ("jn", "0", "0", "0") if kind == "nfet" else ("jp", "vtop", "vtop", "vtop")
        for k, l in enumerate(GATE_L):
            gate.append({"name": f"XCG{kind[0].upper()}{k}", "nets": " ".join(on), "model": MODELS[kind],
                         "w": f"{GATE_W:g}", "l": f"{l:g}"})
        for k, s in enumerate(JUNCTION_STRIPS):
            ad, pd = junction_geometry(s)
            junction.append({"name": f"XCJ{kind[0].upper()}{k}", "nets": " ".join(off), "model": MODELS[kind],
                             "w": f"{GATE_W:g}", "l": f"{JUNCTION_L:g}", "ad": f"{ad:.6g}", "pd": f"{pd:.6g}"})
    return {"gate_devices": gate, "junction_devices": junction, "vj": f"{VJ:g}", "gate_w": f"{GATE_W:g}",
            "gate_ls": [f"{l:g}" for l in GATE_L], "cap_prints": prints(),
            "junction_ad_pd": " and ".join(f"{d['ad']}/{d['pd']}" for d in junction[:len(JUNCTION_STRIPS)])}


def prints() -> list[str]:
    """Every value the deck prints after its operating point for this module."""
    out = []
    for kind in KINDS:
        out += [f"@{path(kind, 'g', k)}[{q}]" for k in range(len(GATE_L)) for q in GATE_PARTS]
        out += [f"@{path(kind, 'j', k)}[capbd]" for k in range(len(JUNCTION_STRIPS))]
    return out


def solve2(m, c, what: str) -> tuple[float, float]:
    """x of m x = c for a 2x2 m; fails when the two rows are (nearly) proportional."""
    m, c = np.asarray(m, float), np.asarray(c, float)
    det = float(np.linalg.det(m))
    scale = float(np.linalg.norm(m[0]) * np.linalg.norm(m[1]))
    if not (np.all(np.isfinite(m)) and np.all(np.isfinite(c))) or scale == 0 or abs(det) <= CONDITION * scale:
        raise CapsError(f"{what}: the two devices do not separate the two unknowns")
    x = np.linalg.solve(m, c)
    return float(x[0]), float(x[1])


def gate_split(c1: float, c2: float, w: float = GATE_W, lengths=GATE_L) -> tuple[float, float]:
    """(C'ox F/um2, C_ov F/um) from the gate's total at two lengths of one width:
    C = C'ox W L + 2 C_ov W."""
    l1, l2 = lengths
    return solve2([[w * l1, 2 * w], [w * l2, 2 * w]], [c1, c2], "gate capacitance")


def junction_split(c1: float, c2: float, strips=JUNCTION_STRIPS, w: float = GATE_W) -> tuple[float, float]:
    """(CJ F/um2, CJSW F/um) from capbd of two drains: capbd = CJ ad + CJSW pd."""
    rows = [junction_geometry(s, w) for s in strips]
    return solve2(rows, [c1, c2], "drain junction")


def printed(corner: str, values: dict, key: str, column: str) -> float:
    """One printed value; fails naming the corner and the column it feeds."""
    x = values.get(key.lower())
    if x is None:
        raise CapsError(f"{corner}: {column}: the deck printed no {key}")
    if not isinstance(x, (int, float)) or not math.isfinite(x):
        raise CapsError(f"{corner}: {column}: {key} = {x!r} is not a finite number")
    return float(x)


def gate_total(corner: str, values: dict, kind: str, k: int, column: str) -> float:
    """cgg + cgso + cgdo of one gate device."""
    return sum(printed(corner, values, f"@{path(kind, 'g', k)}[{q}]", column) for q in GATE_PARTS)


def cgso_per_um(corner: str, values: dict, kind: str) -> float:
    """The printed cgso of the first gate device a um of width (the cross-check of C_ov)."""
    return printed(corner, values, f"@{path(kind, 'g', 0)}[cgso]", f"cov_{kind}_f_per_um") / GATE_W


def mos_values(corner: str, values: dict) -> dict:
    """The MOS columns of one corner from the deck's printed values."""
    out = {}
    for kind in KINDS:
        cg = [gate_total(corner, values, kind, k, f"cox_{kind}_f_per_um2") for k in range(len(GATE_L))]
        out[f"cox_{kind}_f_per_um2"], out[f"cov_{kind}_f_per_um"] = gate_split(*cg)
        cj = [printed(corner, values, f"@{path(kind, 'j', k)}[capbd]", f"cj_{kind}_f_per_um2")
              for k in range(len(JUNCTION_STRIPS))]
        out[f"cj_{kind}_f_per_um2"], out[f"cjsw_{kind}_f_per_um"] = junction_split(*cj)
    return out


def check(corner: str, kit: dict) -> None:
    """Every column of this module in a kit row is present, finite and positive."""
    for col in COLUMNS:
        x = kit.get(col)
        if not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
            shown = f"{x:.6g}" if isinstance(x, (int, float)) else repr(x)
            raise CapsError(f"{corner}: {col} = {shown} is not a finite positive value")


def header_lines() -> list[str]:
    """The kit file's header lines for these columns."""
    (l1, l2), (s1, s2) = GATE_L, JUNCTION_STRIPS
    (a1, p1), (a2, p2) = junction_geometry(s1), junction_geometry(s2)
    return [
        "r_xhigh_5p73_per_um, r_xhigh_5p73_head: res_xhigh_po_5p73, measured as the 0p69 above; ohm",
        "MOS capacitances (douprim.fitcaps), nfet_01v8 and pfet_01v8, from ngspice's BSIM4 values at the "
        "operating point: cox_<kind>_f_per_um2 (C'ox, F/um2) and cov_<kind>_f_per_um (gate overlap a um of "
        f"width, F/um) from devices W {GATE_W:g} um x L {l1:g} and {l2:g} um, nf=1, in strong inversion at "
        "VDS = 0 (nfet: gate at vdd, drain, source and bulk at 0 V; pfet: gate at 0 V, the rest at vdd): "
        "cgg + cgso + cgdo = C'ox W L + 2 C_ov W (cgg is BSIM4's intrinsic part; C_ov = cgso/W - C'ox dlc "
        "by the kit's capacitive length L - 2 dlc, so not the printed cgso a um)",
        f"cj_<kind>_f_per_um2 (F/um2) and cjsw_<kind>_f_per_um (F/um): drain junction at {VJ:g} V reverse, "
        f"devices off (VGS = 0), W {GATE_W:g} um, L {JUNCTION_L:g} um, ad/pd {a1:.6g}/{p1:.6g} and "
        f"{a2:.6g}/{p2:.6g} (drain strips {s1:g} and {s2:g} um): capbd = CJ ad + CJSW pd; with permod = 1 the "
        "kit counts the gate edge W on its gate-edge sidewall, which CJSW takes in for a drain drawn "
        "with pd = 2 (W + strip)"]
