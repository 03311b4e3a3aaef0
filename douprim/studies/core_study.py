# ---------------------------------------------------------------------------
# core_study.py   the core against its share of the specification
# ---------------------------------------------------------------------------
"""The core judged by simulation against its share of the specification (design review,
findings C1-C4 and C8; architecture, sections 2.2, 2.4 and 8):

  im3      one core in a lossy loop (benches/core_lossy.sp.j2): two tones at 100 and 105 kHz,
           a coherent record, douprim.measure.im3; seven corners at 1 uA, tt at 0.5 and 2 uA
  offset   40 fixed-seed samples of the kit's mismatch section (tt_mm) on one core at tt
           (benches/core.sp.j2, its servo): the input-referred offset of a sample is the change
           of the DC input current that holds the output; runs with mismatch on one group of
           devices alone; a hand budget per device; two independent cores combined as the
           input convention says
  swing    the output current swept (benches/core_sweep.sp.j2) at seven corners with the
           nominal ideal bias: the range in which every transistor keeps its region by 30 mV
  spread   the same sweep with the sinks, the followers' sources and the tail reference
           mirrored by transistors from a flat and a PTAT reference, each at the low and the
           high end of its spread (the tail: the sizer's law over the corners; the flat
           currents and I0: 0.8-1.25), at seven corners

    python3 -m douprim.studies.core_study              # everything; writes docs/core-study.md
    python3 -m douprim.studies.core_study --only tt    # the tt points only, no document

Run folders: build/study/core/<part>/<case>/ (one a run, one ngspice thread a run). The
document is generated; its text of what changed and why is docs/core-study-notes.md.

A region margin here is the lesser of two opinions for every transistor: the ACM check from
node voltages (douprim.measure.regions, the figure method of the specification's op bench)
and ngspice's own vdsat (douprim.measure.vdsat); their disagreement is a listed miss of the
region check (region check document), so the study takes the more cautious of the two.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from douprim import ROOT, acm, avt, cells, corebench, spice
from douprim.measure import im3 as im3mod
from douprim.measure import opcheck, regions, vdsat
from douprim.sizer.data import DESIGN, SizerError, load, window
from douprim.sizer.devices import tail_law
from douprim.sizer.core import im3_tanh_dbc
from douprim.sizer.core_search import read_choice
from douprim.studies import finish, parasitics

RUNS = ROOT / "build" / "study" / "core"
DOC = ROOT / "docs" / "core-study.md"
COMMAND = "python3 -m douprim.studies.core_study (make core-study)"
WIRED_SOURCE = "design/integrator.toml (a bench copy: cci_core with its extracted wiring, douprim.studies.parasitics)"

# targets of the core (the core study issue; architecture, sections 2.4 and 8)
IM3_TARGET_DBC = -46.0          # one core: the block's goal -50 less 6 dB kept for subtractor, bias, extraction
BLOCK_OFFSET_NA = 75.0          # the block's 3 sigma the project sizes for (architecture 8; row offset: 100 nA)
MARGIN_AIM_V = 0.030            # every region held by at least this (architecture 2.4)
SWING_UA = 0.5                  # a 1 uA-peak block output: each core swings 0.5/M uA (second review, S1)
FLAT_SPREAD = (0.8, 1.25)       # the flat reference's spread (design review, C8)

# the lossy bench (architecture, sections 6 and 8)
TONES_HZ = (100e3, 105e3)
STEP_NS = 10                    # fixed step; 200 us at 10 ns: 20,000 points to the FFT
RECORD_US = 200                 # one common period of the two tones
SETTLE_US = 200
SERVO_HZ = 10.0                 # the DC servo's crossover (at most 20 Hz)
SERVO_DC_GAIN = 1000.0          # the servo's gain at DC (A/A), as the core bench's
TT_AMPS_UA = (0.5, 1.0, 2.0)

# the offset runs (architecture, section 8: exactly 40 samples, fixed seeds)
SAMPLES = 40
SEEDS_A = tuple(range(1, SAMPLES + 1))
SEEDS_B = tuple(range(101, 101 + SAMPLES))    # a second, independent core
HAND_TOLERANCE = 0.25           # hand budget against the simulated sigma
# device groups with mismatch alone (the others' mismatch divided out, see mismatch_netlist)
GROUPS = {
    "pair": ("M7", "M8"),
    "load": ("M9", "M10"),
    "resistors": ("R1a", "R1b"),
    "followers": ("M3", "M4"),
    "shunts": ("M5", "M6"),
    "M1/M2": ("M1", "M2"),
    "tail mirror": ("M11", "M12", "M13"),
    "MiM": ("C1",),
}

# the sweep (design review C2: 0.05 uA steps at most)
SWEEP_UA = (0.20, 2.50, 0.05)
RAIL_V = 0.05                   # V past a rail at which the sweep's operating point is a false state (design
                                # review D6); past the core's range at the far ends the servo's ideal current
                                # drives `in` out of the rails, which the region margins judge
# the bench mirrors standing in for the bias cell's outputs (the bias cell's issue sizes its own)
MIRROR_UNIT_UA = 0.25
NFET_UNIT = (5.0, 2.0)          # W, L um: the sizer's sink unit (douprim.sizer.core.sink_device)
PFET_UNIT = (5.0, 2.0)


class StudyError(RuntimeError):
    """A run of the study failed or gave no figure."""


def _netlist(netlist: Path | None) -> Path:
    return netlist or ROOT / "cells" / "cci_core.spice"


# -- im3 in the lossy loop --------------------------------------------------------------------------
def lossy_deck(cell, corner: str, amp_ua: float, netlist: Path | None = None) -> str:
    s = cell.sizes
    m = s["m_sub"]
    servo_gain = 2 * m * 2 * math.pi * SERVO_HZ      # A per A s: equals 2M at SERVO_HZ
    rx = SERVO_DC_GAIN / servo_gain                  # ohm across the 1 F integrator
    return spice.bench_template("core_lossy.sp.j2").render(
        corner=corner, header=spice.header(spice.corners()[corner]), netlist=str(_netlist(netlist)),
        vout=s["vout_v"], ib1=s["ib1_ua"], isnk=s["isnk_ua"], itail=s["itail_ref_ua"], i0=s["i0_ua"],
        m=m, gain=2 * m, servo_hz=f"{SERVO_HZ:g}", servo_gain=f"{servo_gain:.6g}", rx=f"{rx:.6g}",
        leak_hz=f"{1 / (2 * math.pi * rx):.2g}",
        amp=f"{amp_ua:g}", f1=f"{TONES_HZ[0]:.0f}", f2=f"{TONES_HZ[1]:.0f}", step_ns=STEP_NS,
        settle_us=SETTLE_US, record_us=RECORD_US, stop_us=SETTLE_US + RECORD_US, record="record.txt",
        nodeset=corebench.nodeset(cell, corner))


def run_im3(corner: str, amp_ua: float, cell=None, netlist: Path | None = None,
            folder: Path | None = None) -> dict:
    cell = cell or cells.load()
    folder = folder or RUNS / "im3" / f"{corner}_{amp_ua:g}ua"
    spice.run(lossy_deck(cell, corner, amp_ua, netlist), folder, ["v(x)"])
    try:
        t, x = im3mod.read_record(folder / "record.txt")
        res = im3mod.im3(t, x, *TONES_HZ)
    except im3mod.Im3Error as exc:
        raise StudyError(f"im3 at {corner}, {amp_ua:g} uA: {exc}") from None
    res.update({"corner": corner, "amp_ua": amp_ua, "mean_ua": float(np.mean(x)) * 1e6})
    return res


def im3_slope(points: list[dict]) -> float:
    """dB of IM3 per dB of tone amplitude between the least and the greatest amplitude (2 for a
    third-order product)."""
    if len(points) < 2:
        raise StudyError("the slope needs two amplitudes")
    lo = min(points, key=lambda p: p["amp_ua"])
    hi = max(points, key=lambda p: p["amp_ua"])
    if lo["amp_ua"] == hi["amp_ua"]:
        raise StudyError("the slope needs two different amplitudes")
    return (hi["im3_dbc"] - lo["im3_dbc"]) / (20 * math.log10(hi["amp_ua"] / lo["amp_ua"]))


# -- offset --------------------------------------------------------------------------------------------
def mismatch_netlist(text: str, keep: tuple[str, ...] | None) -> str:
    """The core's netlist with the kit's mismatch left on the members in keep only (all when
    keep is None). The kit's device cards scale their mismatch term by 1/sqrt(w l mult), where
    mult is an instance parameter that multiplies nothing else (the device line inside the
    card takes no multiplier from it), so mult=1e12 on an instance divides its mismatch out
    and leaves its nominal behaviour."""
    if keep is None:
        return text
    prefixes = tuple(f"X{k}_" for k in keep)
    out, touched = [], 0
    for line in text.splitlines():
        if line.startswith("X") and not line.startswith(prefixes):
            if " mult=" in line:
                line = line.replace("mult=1", "mult=1e12")
            else:
                line += " mult=1e12"
            touched += 1
        out.append(line)
    if touched == 0:
        raise StudyError(f"no instance outside {keep} in the netlist")
    return "\n".join(out) + "\n"


def run_offsets(cell, seeds, keep: tuple[str, ...] | None, tag: str, jobs: int,
                netlist: Path | None = None, runs: Path | None = None) -> dict:
    """Input-referred offsets (A) of one core at tt, one run a seed: the servo's DC input of the
    sample less that of the nominal (tt, no mismatch) core."""
    folder = (runs or RUNS) / "offset" / tag
    folder.mkdir(parents=True, exist_ok=True)
    net = folder / "cci_core_mm.spice"
    net.write_text(mismatch_netlist(_netlist(netlist).read_text(), keep))
    nominal = spice.run(corebench.deck(cell, "tt", False, [], net), folder / "nominal", ["v(x)"])["v(x)"] * 1e-6

    def one(seed):
        return spice.run(corebench.deck(cell, "tt", False, [], net, seed), folder / f"seed{seed}", ["v(x)"])["v(x)"] * 1e-6
    with ThreadPoolExecutor(jobs) as pool:
        vals = list(pool.map(one, seeds))
    os_ = np.array(vals) - nominal
    return {"tag": tag, "keep": keep, "seeds": list(seeds), "offsets": os_, "nominal": nominal,
            **stats(os_)}


def stats(x) -> dict:
    x = np.asarray(x, dtype=float)
    if x.size < 2 or not np.all(np.isfinite(x)):
        raise StudyError("statistics need at least two finite samples")
    sd = float(np.std(x, ddof=1))
    return {"n": int(x.size), "mean": float(np.mean(x)), "sigma": sd, "three_sigma": 3 * sd}


def one_core_share(block_3sigma: float = BLOCK_OFFSET_NA * 1e-9) -> float:
    """The one-core 3 sigma that leaves the block at block_3sigma: the floating input source
    sees (os_A - os_B)/2 (architecture 2.2, review C6), so sigma_block = sigma_core / sqrt(2)."""
    return block_3sigma * math.sqrt(2.0)


def combine(a, b) -> np.ndarray:
    """The block's input-referred offsets of cores A and B sample by sample: (os_A - os_B)/2."""
    a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
    if a.shape != b.shape or a.size == 0:
        raise StudyError("the two cores need the same number of samples")
    return (a - b) / 2.0


def hand_budget(cell, op: dict) -> dict:
    """One core's input-referred offset sigma by hand, every device referred to the pair's input
    (the core integrates until vDS1, the pair's input, equals the pair's offset; M1, in triode
    at vDS1 near 0, then carries gds1 Vos, the input current that holds the output):
      pair       sqrt(2) A_p / sqrt(area of a side)                 (A_p the kit's pfet coefficient)
      load       sqrt(2) A_n f(W,L) / sqrt(W9 L9) * gm9 / Gm        (the mirror's current error over
                                                                     the degenerated pair's Gm)
      resistors  I7 R_half sqrt(2) A_R / sqrt(w L_half)             (the halves of a common tail carry I7;
                                                                     a split tail's string carries no current
                                                                     at balance: 0)
      tail       R_half sqrt(2) A_p gm12 / sqrt(W12 L12)           (a split tail: M12's and M13's difference
                                                                     flows through the string; a common
                                                                     tail's sources share one node: 0)
      others     0: the followers, shunts, M1/M2 and the MiM act on a ratio or through the loop's gain,
                 not on the pair's balance (their runs say how much)
    A_p, A_n, A_R (of the degeneration's kind) and the nfet's geometry factor are read from the kit's
    model files; gm9, gm12, the pair's gm and gmbs, and gds1 from ngspice's operating point at tt."""
    coef = avt.kit_coefficients()
    dev = {i.names[0]: i.primitive for i in cell.instances}
    a_res = kit_res_coefficient(kind=dev["R1a"].kind)
    split = cell.sizes.get("tail_form") == "split"
    v = op["values"]
    paths = {u.label: u.path for u in vdsat.units(cell)}

    def sum_of(label_prefix, q):
        keys = [k for k in paths if k.startswith(label_prefix + "_")]
        if not keys:
            raise StudyError(f"no unit of {label_prefix} in the operating point")
        return sum(v[f"@{paths[k]}[{q}]".lower()] for k in keys)
    hk = corebench.hand_k(cell, op)
    gm_deg = hk["gm_deg"]
    tail = dev["M11"]
    tail_area = tail.w * tail.l * tail.multiplier * tail.ratio[1]
    gds1 = sum_of("M1", "gds")
    gm9 = sum_of("M9", "gm")
    pair, load = dev["M7"], dev["M9"]
    side_area = pair.w * pair.l * pair.multiplier * pair.ratio[0]
    load_area = load.w * load.l * load.multiplier * load.ratio[0]
    res = dev["R1a"]
    half_l = res.l * res.ratio[0] * res.multiplier
    r_half = hk["r"] / 2
    i7 = cell.sizes["itail_ua"] * 1e-6 / 2
    um = 1e-6
    terms_v = {
        "pair": math.sqrt(2) * coef["pfet"] * 1e-3 * um / math.sqrt(side_area * um * um),
        "load": (math.sqrt(2) * coef["nfet"] * 1e-3 * um * avt.kit_geometry_factor("nfet", load.w, load.l)
                 / math.sqrt(load_area * um * um) * gm9 / gm_deg),
        "resistors": 0.0 if split else i7 * r_half * math.sqrt(2) * a_res / math.sqrt(res.w * half_l),
        "tail mirror": (r_half * math.sqrt(2) * coef["pfet"] * 1e-3 * um * sum_of("M12", "gm")
                        / math.sqrt(tail_area * um * um)) if split else 0.0,
    }
    terms_a = {k: gds1 * x for k, x in terms_v.items()}
    total = math.sqrt(sum(x * x for x in terms_a.values()))
    return {"terms_v": terms_v, "terms_a": terms_a, "sigma": total, "gds1": gds1, "gm9": gm9,
            "gm_deg": gm_deg, "gm7": hk["gm"], "r_half": r_half, "coef": coef, "a_res": a_res}


def hand_im3(cell, hand: dict, tone_a: float = 1e-6) -> dict:
    """IM3 of one core at tt by hand, the pair's tanh over D^3 (design review C4), every term from
    ngspice's operating point: vDS1 a tone = tone / gds1; the tanh's scale 2 n phi_t with n from the
    pair's own gm/ID (gm7 = I7 / (n phi_t), the kit's pfet having no textbook plateau, review C7);
    D = gm7 / Gm. IM3 = (1/4) (vDS1 / (2 n phi_t))^2 / D^3. The lossy loop takes a little off each
    tone at the core's input (architecture 2.4: about 0.96 uA), which this leaves out."""
    try:
        gm7, gm_deg, gds1 = (float(hand[k]) for k in ("gm7", "gm_deg", "gds1"))
    except (KeyError, TypeError, ValueError):
        raise StudyError("the hand IM3 needs gm7, gm_deg and gds1 from the operating point") from None
    if min(gm7, gm_deg, gds1) <= 0:
        raise StudyError(f"the hand IM3 needs positive conductances (gm7 {gm7}, Gm {gm_deg}, gds1 {gds1})")
    i7 = cell.sizes["itail_ua"] * 1e-6 / 2
    n = i7 / (gm7 * acm.phi_t(27.0))
    d = gm7 / gm_deg
    vds1 = tone_a / gds1
    try:
        im3 = im3_tanh_dbc(vds1, n, 27.0, d)        # the sizer's closed form, with these terms
    except SizerError as exc:
        raise StudyError(str(exc)) from None
    return {"vds1": vds1, "n": n, "degen": d, "im3_dbc": im3}


HAND_IM3_DB = 6.0               # the hand IM3 against the simulated at tt (a factor 2 in amplitude)


def kit_res_coefficient(text: str | None = None, kind: str = "xhigh_po") -> float:
    """The kit's body mismatch of a poly resistor kind (relative, um) from models_global.spice."""
    try:
        return avt.kit_global(f"sw_mm_sky130_fd_pr__res_{kind}", text)
    except avt.AvtError as exc:
        raise StudyError(str(exc)) from None


# -- sweeps: swing and bias spread -------------------------------------------------------------------
@dataclass(frozen=True)
class Bias:
    """A bias case of the sweep: ideal nominal sources, or transistor mirrors from a flat
    reference (scaled by flat) and a PTAT one (the tail, scaled by tail)."""
    name: str
    mirrors: bool
    flat: float = 1.0
    tail: float = 1.0


NOMINAL = Bias("nominal", False)


# the bench mirrors' outputs the core loads (their saturation counts: they are the bias
# cell's outputs to be); a pfet or nfet of the bench, by its instance name
BENCH_OUTPUTS = {"XMN1": "nfet", "XMN2": "nfet", "XMNt": "nfet", "XMPa": "pfet", "XMPc": "pfet"}


def bench_units(bias: "Bias") -> list[vdsat.Unit]:
    if not bias.mirrors:
        return []
    return [vdsat.Unit(f"m.{n.lower()}.msky130_fd_pr__{k}_01v8", f"bench {n[1:]}", vdsat.SAT)
            for n, k in BENCH_OUTPUTS.items()]


def sweep_columns(cell, bias: "Bias" = None) -> list[str]:
    us = vdsat.units(cell) + (bench_units(bias) if bias is not None else [])
    names = corebench.nodes(cell)
    return [f"v({n})" for n in names] + vdsat.wanted(us)


def sweep_deck(cell, corner: str, bias: Bias, netlist: Path | None = None, sweep=SWEEP_UA) -> str:
    s = cell.sizes
    cols = sweep_columns(cell, bias)
    units = {f"{k}_m": (corebench.whole_units(s[key], MIRROR_UNIT_UA, key) if bias.mirrors else 0)
             for k, key in (("isnk", "isnk_ua"), ("ib1", "ib1_ua"), ("tail", "itail_ref_ua"))}
    return spice.bench_template("core_sweep.sp.j2").render(
        corner=corner, case=bias.name, header=spice.header(spice.corners()[corner]),
        netlist=str(_netlist(netlist)), vout=s["vout_v"], mirrors=bias.mirrors,
        flat=f"{bias.flat:.4g}", tail=f"{bias.tail:.4g}",
        flat_ref=f"{MIRROR_UNIT_UA * bias.flat:.6g}", ptat_ref=f"{MIRROR_UNIT_UA * bias.tail:.6g}",
        unit=MIRROR_UNIT_UA, nw=f"{NFET_UNIT[0]:g}", nl=f"{NFET_UNIT[1]:g}", pw=f"{PFET_UNIT[0]:g}",
        pl=f"{PFET_UNIT[1]:g}", **units,
        ib1=s["ib1_ua"], isnk=s["isnk_ua"], itail=s["itail_ref_ua"],
        start=f"{sweep[0]:g}", stop=f"{sweep[1]:g}", step=f"{sweep[2]:g}", mid=f"{sweep_mid(s['i0_ua'] * bias.flat, sweep):g}",
        nodeset=corebench.nodeset(cell, corner, bias.flat, bias.tail),
        saves=cols + ["i(vout)", "i(vdd)"], columns=cols, record_lo="sweep_lo.txt", record_hi="sweep_hi.txt",
        record_lo_back="sweep_lo_back.txt", record_hi_back="sweep_hi_back.txt")


def sweep_mid(i0_ua: float, sweep=SWEEP_UA) -> float:
    """The sweep's grid point nearest the output's operating point, uA (both halves start there)."""
    start, stop, step = sweep
    k = round((min(max(i0_ua, start), stop) - start) / step)
    return round(start + k * step, 6)


def check_sweep_op(op: dict, vdd: float, names: list[str], where: str):
    """The sweep's operating point (its first point) must lie within RAIL_V of the rails (design review
    D6); StudyError otherwise, or when a node is missing or garbled."""
    try:
        bad = opcheck.rails(op, vdd, RAIL_V, names)
    except opcheck.OpError as exc:
        raise StudyError(f"{where}: {exc}") from None
    if bad:
        raise StudyError(f"{where}: false operating point at iout {op['iout'] * 1e6:.3g} uA: {len(bad)} nodes "
                         f"outside the rails, {bad[0][0][2:-1]} at {bad[0][1]:.4g} V (design review D6)")


def read_halves(folder: Path, vdd: float | None = None, names: list[str] = ()) -> list[dict]:
    """Both halves of the sweep as one table, lowest output first; the shared first point once. With vdd
    and names, a point of the halves with one of those nodes outside the rails (RAIL_V) is taken from the
    sweeps run back from the far ends where that point is inside them (back_point); its row is marked
    'from_back'."""
    lo, hi = read_sweep(folder / "sweep_lo.txt"), read_sweep(folder / "sweep_hi.txt")
    rows = list(reversed(lo)) + hi[1:]
    if vdd is None:
        return rows
    back = read_sweep(folder / "sweep_lo_back.txt") + read_sweep(folder / "sweep_hi_back.txt")
    return [back_point(r, back, vdd, names) for r in rows]


def _wild(row: dict, vdd: float, names: list[str]) -> bool:
    try:
        return bool(opcheck.rails(row, vdd, RAIL_V, names))
    except opcheck.OpError as exc:
        raise StudyError(f"a sweep point: {exc}") from None


def back_point(row: dict, back: list[dict], vdd: float, names: list[str]) -> dict:
    """A sweep point, or, when one of its nodes is outside the rails, the point of the back sweeps at the
    same swept current whose nodes are all inside them (marked 'from_back'); the point itself otherwise."""
    if not _wild(row, vdd, names):
        return row
    key = "i-sweep"
    if key not in row:
        raise StudyError("the sweep table has no i-sweep column")
    same = [b for b in back if key in b and abs(b[key] - row[key]) <= 1e-3 * abs(row[key]) + 1e-15]
    good = [b for b in same if not _wild(b, vdd, names)]
    return dict(good[0], from_back=1.0) if good else row


def read_sweep(path: Path) -> list[dict]:
    """Rows of a wrdata table with vector names (wr_vecnames, wr_singlescale): name -> value."""
    if not path.is_file():
        raise StudyError(f"no sweep table {path}")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise StudyError(f"{path} holds no sweep point")
    head = lines[0].split()
    rows = []
    for no, ln in enumerate(lines[1:], 2):
        words = ln.split()
        if len(words) != len(head):
            raise StudyError(f"{path} line {no}: {len(words)} fields against {len(head)} names")
        try:
            rows.append({h.lower(): float(w) for h, w in zip(head, words)})
        except ValueError:
            raise StudyError(f"{path} line {no}: a field is not a number") from None
    return rows


def judge_point(cell, corner: str, row: dict, devs, fit_rows, bias: "Bias" = None) -> dict:
    """Both opinions of every transistor's margin at one sweep point, and the lesser; the bench
    mirrors' outputs (bias with mirrors) by ngspice's vdsat alone."""
    us = vdsat.units(cell) + (bench_units(bias) if bias is not None else [])
    vals = dict(row)
    for n in corebench.nodes(cell):           # wrdata names ports' voltages by their node
        key = f"v({n})"
        if key not in vals and n in vals:
            vals[key] = vals[n]
    unit_m = vdsat.margins(vals, us)
    volts = regions.cell_voltages(vals, cell, devs)
    acm_m = regions.margins(volts, devs, fit_rows, spice.corners()[corner]["temp"])
    both, worst = lesser_of(unit_m, acm_m)
    return {"vdsat": vdsat.worst(unit_m), "acm": regions.worst(acm_m), "worst": worst, "by_device": both}


def lesser_of(unit_m: dict, acm_m: dict) -> tuple[dict, tuple[str, float]]:
    """Per device the lesser of ngspice's margin (the least of its units, labelled M7_0, ...; a
    bench device keeps its label) and the ACM check's (labelled by device), and the least of all
    (device, margin); a device with one opinion only keeps that one."""
    by_dev = {}
    for lab, m in unit_m.items():
        d = lab if lab.startswith("bench") else lab.split("_")[0]
        by_dev[d] = min(by_dev.get(d, math.inf), m)
    both = {d: min(by_dev.get(d, math.inf), acm_m.get(d, math.inf)) for d in set(by_dev) | set(acm_m)}
    if not both:
        raise StudyError("no margin to judge")
    least = min(both, key=lambda d: (both[d], d))
    return both, (least, both[least])


def run_sweep(corner: str, bias: Bias, cell=None, netlist: Path | None = None,
              folder: Path | None = None, sweep=SWEEP_UA) -> dict:
    cell = cell or cells.load()
    folder = folder or RUNS / "sweep" / f"{corner}_{bias.name}"
    for stale in ("sweep_lo.txt", "sweep_hi.txt", "sweep_lo_back.txt", "sweep_hi_back.txt"):
        (folder / stale).unlink(missing_ok=True)
    spice.run(sweep_deck(cell, corner, bias, netlist, sweep), folder)
    op = read_sweep(folder / "sweep_hi.txt")[0]          # both halves start at the operating point
    vdd = spice.corners()[corner]["vdd"]
    names = [n for n in corebench.nodes(cell) if f"v({n})" in op]
    check_sweep_op(op, vdd, names, str(folder))
    rows = read_halves(folder, vdd, names)
    devs = regions.devices(cell)
    fit_rows = regions.fit_rows(regions.load_fit(), corner, devs)
    points = []
    for row in rows:
        if "iout" not in row:
            raise StudyError(f"{folder}: the sweep table has no iout column")
        j = judge_point(cell, corner, row, devs, fit_rows, bias)
        points.append({"iout": row["iout"], "idd": row.get("idd", math.nan), **j,
                       "vs": row.get("v(isnk2)", row.get("isnk2", math.nan)), "from_back": bool(row.get("from_back"))})
    return {"corner": corner, "bias": bias, "points": points, "folder": folder}


def swing_range(points: list[dict], centre: float, aim: float = MARGIN_AIM_V) -> tuple[float, float] | None:
    """(lowest, highest) output current of the unbroken run of sweep points around centre in
    which every transistor holds its region by at least aim; None when the point nearest the
    centre misses."""
    if not points:
        raise StudyError("no sweep point to judge")
    pts = sorted(points, key=lambda p: p["iout"])
    i0 = min(range(len(pts)), key=lambda i: abs(pts[i]["iout"] - centre))
    if pts[i0]["worst"][1] < aim:
        return None
    lo = hi = i0
    while lo > 0 and pts[lo - 1]["worst"][1] >= aim:
        lo -= 1
    while hi < len(pts) - 1 and pts[hi + 1]["worst"][1] >= aim:
        hi += 1
    return pts[lo]["iout"], pts[hi]["iout"]


def holds(rng, centre: float, half: float, step: float = SWEEP_UA[2] * 1e-6) -> bool:
    """Whether a swing range covers centre +- half (to within half a sweep step, the grid's own
    resolution)."""
    if rng is None:
        return False
    return rng[0] <= centre - half + step / 2 and rng[1] >= centre + half - step / 2


def point_at(points: list[dict], iout: float) -> dict:
    """The sweep point nearest an output current."""
    if not points:
        raise StudyError("no sweep point")
    return min(points, key=lambda p: abs(p["iout"] - iout))


def spread_cases(corner: str, data=None, share: float | None = None) -> list[Bias]:
    """The bias cases at the ends of the spread the sizer predicts for its bias form at a corner:
    the tail at the lower and the higher of its law with and without the card's TC (its VEB/R
    share), the flat currents and I0 at 0.8 and 1.25 of nominal; every combination."""
    data = data or load()
    share = read_choice().tail_veb if share is None else share
    law = [tail_law(data, corner, tc, share) for tc in (True, False)]
    ends = sorted({round(x, 6) for x in law})          # one end where the two laws meet (tt)
    return [Bias(f"tail{t:.2f}_flat{f:.2f}", True, f, t) for t in ends for f in FLAT_SPREAD]


# -- K_core from the integration transient (corebench) against the sizer -------------------------------
def k_check(cell, design: Path | None = None, netlist: Path | None = None, runs: Path = RUNS) -> dict:
    """The integration transient's K_core at tt (douprim.corebench) against the sizer's K_core and
    f_u = 2 M K_core / 2 pi against the row's window."""
    data = load()
    m = cell.sizes["m_sub"]
    try:
        fu_sizer = float(cell.sizes["predicted_fu_khz_tt"]) * 1e3     # the sizer's, as it wrote it
    except (KeyError, TypeError, ValueError):
        raise StudyError("the design file gives no predicted_fu_khz_tt (the sizer's f_u at tt)") from None
    k_sizer = fu_sizer * 2 * math.pi / (2 * m)
    res = corebench.run_corner("tt", True, cell, netlist, folder=runs / "integration" / "tt")
    k_sim = (res["slope_up"] - res["slope_dn"]) / 2 / 1e-6          # per second, the two edges' mean
    lo, hi = window(data.spec)
    fu = 2 * m * k_sim / (2 * math.pi)
    return {"k_sim": k_sim, "k_sizer": k_sizer, "ratio": k_sim / k_sizer, "fu": fu,
            "fu_sizer": fu_sizer, "window": (lo, hi), "slope_up": res["slope_up"], "slope_dn": res["slope_dn"]}


# -- the whole study -----------------------------------------------------------------------------------
@dataclass
class Findings:
    im3: list
    offset: dict
    hand: dict
    swing: list
    spread: list
    k: dict | None


def run_all(corners: list[str], jobs: int, full: bool = True, design: Path | None = None,
            runs: Path = RUNS) -> Findings:
    """Every run of the study at the given corners (tt only: the tt points). full adds the offset
    runs per device group and the second core (tt only otherwise: the main run and the pair).
    design: another design file (an earlier attempt), netlisted into its run folders."""
    runs.mkdir(parents=True, exist_ok=True)
    netlist = runs / "cci_core.spice"
    if design is None:
        cell = cells.load()
        try:
            netlist.write_text(parasitics.wired(cell, WIRED_SOURCE))
        except parasitics.ParasiticsError as exc:
            raise StudyError(str(exc)) from None
    else:
        cell = cells.load(design)
        netlist.write_text(cell.netlist(str(design)))
    data = load()
    share = read_choice(design or DESIGN).tail_veb
    im3_cases = [(c, 1.0) for c in corners] + [("tt", a) for a in TT_AMPS_UA if a != 1.0 and "tt" in corners]
    sweeps = [(c, NOMINAL) for c in corners] + [(c, b) for c in corners for b in spread_cases(c, data, share)]
    with ThreadPoolExecutor(jobs) as pool:
        im3_jobs = [pool.submit(run_im3, c, a, cell, netlist, runs / "im3" / f"{c}_{a:g}ua") for c, a in im3_cases]
        sweep_jobs = [pool.submit(run_sweep, c, b, cell, netlist, runs / "sweep" / f"{c}_{b.name}")
                      for c, b in sweeps]
        k_job = pool.submit(k_check, cell, design, netlist, runs) if "tt" in corners else None
        im3_res = [j.result() for j in im3_jobs]
        sweep_res = [j.result() for j in sweep_jobs]
        k = k_job.result() if k_job else None
    offset = {"all": run_offsets(cell, SEEDS_A, None, "all", jobs, netlist, runs),
              "pair": run_offsets(cell, SEEDS_A, GROUPS["pair"], "pair", jobs, netlist, runs)}
    if full:
        for g, keep in GROUPS.items():
            if g != "pair":
                offset[g] = run_offsets(cell, SEEDS_A, keep, g.replace("/", "_").replace(" ", "_"), jobs,
                                        netlist, runs)
        offset["second core"] = run_offsets(cell, SEEDS_B, None, "second_core", jobs, netlist, runs)
    paths = [u for u in vdsat.units(cell) if u.label.split("_")[0] in ("M1", "M9", "M12")]
    op = corebench.run_corner("tt", False, cell, netlist, folder=runs / "offset" / "op_tt",
                              extra=[f"@{u.path}[{q}]" for u in paths for q in ("gds", "gm")])
    hand = hand_budget(cell, op)
    return Findings(im3_res, offset, hand, [r for r in sweep_res if not r["bias"].mirrors],
                    [r for r in sweep_res if r["bias"].mirrors], k)


def verdicts(f: Findings, cell) -> dict:
    """Each target of the core (the core study issue, item 6) -> (met, text)."""
    i0 = cell.sizes["i0_ua"] * 1e-6
    half = SWING_UA * 1e-6 / cell.sizes["m_sub"]
    out = {}
    ones = [r for r in f.im3 if r["amp_ua"] == 1.0]
    worst = max(ones, key=lambda r: r["im3_dbc"])
    out["im3"] = (worst["im3_dbc"] <= IM3_TARGET_DBC,
                  f"worst {worst['im3_dbc']:.1f} dBc at {worst['corner']} (at most {IM3_TARGET_DBC:g})")
    share = one_core_share()
    three = f.offset["all"]["three_sigma"]
    out["offset"] = (three <= share, f"one core 3 sigma {three * 1e9:.1f} nA (share {share * 1e9:.1f} nA)")
    miss = []
    for r in f.swing:
        if not holds(swing_range(r["points"], i0), i0, half):
            miss.append(r["corner"])
    out["swing"] = (not miss, "I0 +- 0.5/M held with 30 mV at every corner" if not miss
                    else f"I0 +- 0.5/M not held at {', '.join(miss)}")
    worst_sp = None
    for r in f.spread:
        p = point_at(r["points"], i0 * r["bias"].flat)
        if worst_sp is None or p["worst"][1] < worst_sp[2][1]:
            worst_sp = (r["corner"], r["bias"].name, p["worst"])
    out["spread"] = (worst_sp[2][1] >= MARGIN_AIM_V,
                     f"least margin {worst_sp[2][1] * 1e3:+.0f} mV ({worst_sp[2][0]}, {worst_sp[0]}, {worst_sp[1]})")
    if f.k is not None:
        lo, hi = f.k["window"]
        ok = abs(f.k["ratio"] - 1) <= 0.20 and lo <= f.k["fu"] <= hi
        out["k_core"] = (ok, f"K_core {f.k['k_sim']:.4g} /s against the sizer's {f.k['k_sizer']:.4g} "
                             f"({f.k['ratio']:.3f}); f_u {f.k['fu'] / 1e3:.1f} kHz at tt")
    return out


def _mv(x):
    return f"{x * 1e3:+.0f}"


def report(f: Findings, cell, corners: list[str], design: Path | None = None) -> str:
    s = cell.sizes
    i0 = s["i0_ua"] * 1e-6
    half = SWING_UA * 1e-6 / s["m_sub"]
    v = verdicts(f, cell)
    out = ["<!-- generated by douprim.studies.core_study (make core-study); do not edit -->",
           "# cci_core against its share of the specification: IM3, offset, swing, bias spread", "",
           (f"Run: `{COMMAND}` on cells/cci_core.spice (design/integrator.toml, the sizer's core) with every pair "
            "of its nets' wiring from the drawn core's extraction inside it (data/core_parasitics.csv, in the run "
            "folder's copy); corners "
            if design is None else
            f"Run: `python3 -m douprim.studies.core_study --design {design}` (an earlier attempt); corners ")
           + f"{', '.join(corners)}. One ngspice thread a run, one folder a run (build/study/core/). "
           "What changed and why: the core study notes (docs/core-study-notes.md).", "",
           "## Targets of one core", "", "| target | met | figure |", "|---|---|---|"]
    for k, (ok, text) in v.items():
        out.append(f"| {k} | {'yes' if ok else 'no'} | {text} |")
    out += ["", "## IM3 in the lossy loop", "",
            f"Bench benches/core_lossy.sp.j2: one core, feedback 2M = {2 * s['m_sub']} times the output's "
            f"change into `in` (the loop's corner is the block's f_u), a DC servo crossing over at {SERVO_HZ:g} Hz, "
            f"ideal bias sources at nominal. Tones at 100 and 105 kHz; {SETTLE_US} us of settling, then "
            f"{RECORD_US} us at a fixed {STEP_NS} ns step (20,000 points), rectangular FFT on exact bins "
            "(douprim.measure.im3). IM3 = the worse of the 95 and 110 kHz products against the weaker tone.", "",
            "| corner | tone, uA | a100, nA | a105, nA | p95, pA | p110, pA | IM3, dBc |",
            "|---|---:|---:|---:|---:|---:|---:|"]
    for r in sorted(f.im3, key=lambda r: (r["amp_ua"] != 1.0, r["amp_ua"], corners.index(r["corner"]))):
        out.append(f"| {r['corner']} | {r['amp_ua']:g} | {r['a100'] * 1e9:.2f} | {r['a105'] * 1e9:.2f} | "
                   f"{r['p95'] * 1e12:.1f} | {r['p110'] * 1e12:.1f} | {r['im3_dbc']:.1f} |")
    tt = sorted([r for r in f.im3 if r["corner"] == "tt"], key=lambda r: r["amp_ua"])
    one = [r for r in tt if r["amp_ua"] == 1.0]
    if one and f.hand:
        hi = hand_im3(cell, f.hand)
        out += ["", f"By hand at tt (the pair's tanh over D^3 from ngspice's operating point: vDS1 "
                f"{hi['vds1'] * 1e3:.1f} mV a tone from gds1, n {hi['n']:.2f} from the pair's gm/ID, D "
                f"{hi['degen']:.2f}): {hi['im3_dbc']:.1f} dBc against the simulated {one[0]['im3_dbc']:.1f} dBc "
                f"({hi['im3_dbc'] - one[0]['im3_dbc']:+.1f} dB; held within {HAND_IM3_DB:g} dB, a factor 2 in "
                "amplitude). The hand form leaves out M1's own nonlinearity and the companding error, and is "
                "made at tt only; the sizer's closed form, with its own gms1, is in the core sizing document."]
    if len(tt) >= 2:
        out.append("")
        for a, b in zip(tt, tt[1:]):
            out.append(f"Slope at tt from {a['amp_ua']:g} to {b['amp_ua']:g} uA: {im3_slope([a, b]):.2f} dB per dB "
                       "(2 for a third-order product).  ")
    # offset
    o = f.offset
    share = one_core_share()
    out += ["", "## Offset (tt, 40 fixed-seed samples of the kit's tt_mm section)", "",
            "Bench benches/core.sp.j2 with the mismatch section and `.option seed=N`, one run a seed: the "
            "input-referred offset of a sample is the change of the servo's DC input (the current that holds "
            "the output at I0) from the nominal core's. A group's run keeps the kit's mismatch on that "
            "group alone (every other instance takes `mult=1e12`, which in this kit divides out its mismatch "
            "term and nothing else).", "",
            "| run | seeds | mean, nA | sigma, nA | 3 sigma, nA |", "|---|---|---:|---:|---:|"]
    for name, r in o.items():
        out.append(f"| {name} | {r['seeds'][0]}-{r['seeds'][-1]} | {r['mean'] * 1e9:+.2f} | {r['sigma'] * 1e9:.2f} | "
                   f"{r['three_sigma'] * 1e9:.1f} |")
    h = f.hand
    out += ["", "Hand budget per device (every device referred to the pair's input, then times gds1; the kit's "
            f"coefficients from its model files: pfet {h['coef']['pfet']:.3f} and nfet {h['coef']['nfet']:.3f} mV um, "
            f"the degeneration's kind {h['a_res']:.4f} um; gds1 {h['gds1'] * 1e6:.2f} uS, the pair's gm {h['gm7'] * 1e6:.2f} uS "
            f"degenerated to {h['gm_deg'] * 1e6:.2f} uS, gm9 {h['gm9'] * 1e6:.2f} uS, from the nominal operating "
            "point at tt):", "",
            "| device | referred to the pair's input, mV | hand sigma, nA | its group's run, nA |", "|---|---:|---:|---:|"]
    group_of = {"pair": "pair", "load": "load", "resistors": "resistors", "tail mirror": "tail mirror"}
    for k, x in h["terms_v"].items():
        sim = o.get(group_of[k])
        out.append(f"| {k} | {x * 1e3:.3f} | {h['terms_a'][k] * 1e9:.2f} | "
                   f"{sim['sigma'] * 1e9:.2f} |" if sim else f"| {k} | {x * 1e3:.3f} | {h['terms_a'][k] * 1e9:.2f} | not run |")
    for g in GROUPS:
        if g not in group_of and g in o:
            out.append(f"| {g} | 0 (no first-order path) | 0 | {o[g]['sigma'] * 1e9:.2f} |")
    ratio = h["sigma"] / o["all"]["sigma"]
    out += ["", f"Hand total {h['sigma'] * 1e9:.2f} nA against the simulated sigma {o['all']['sigma'] * 1e9:.2f} nA: "
            f"ratio {ratio:.3f} ({'within' if abs(ratio - 1) <= HAND_TOLERANCE else 'outside'} "
            f"{HAND_TOLERANCE:.0%}).", "",
            f"Input convention (architecture 2.2, review C6): the block's floating input sees (os_A - os_B)/2, so "
            f"its sigma is one core's over sqrt(2), and a block 3 sigma of {BLOCK_OFFSET_NA:g} nA (architecture 8) "
            f"leaves one core {share * 1e9:.1f} nA of 3 sigma."]
    if "second core" in o:
        blk = stats(combine(o["all"]["offsets"], o["second core"]["offsets"]))
        pooled = math.sqrt((o["all"]["sigma"] ** 2 + o["second core"]["sigma"] ** 2) / 2)
        out += ["", f"Two independent cores (seeds {o['all']['seeds'][0]}-{o['all']['seeds'][-1]} and "
                f"{o['second core']['seeds'][0]}-{o['second core']['seeds'][-1]}) combined sample by sample as "
                f"(os_A - os_B)/2: block 3 sigma {blk['three_sigma'] * 1e9:.1f} nA against the convention's "
                f"one-core 3 sigma over sqrt(2), {3 * pooled / math.sqrt(2) * 1e9:.1f} nA (the two runs' pooled "
                f"sigma); ratio {blk['sigma'] / (pooled / math.sqrt(2)):.3f}."]
    # swing
    out += ["", "## Swing (nominal ideal bias)", "",
            f"Bench benches/core_sweep.sp.j2: the servo sets the output current from {SWEEP_UA[0]:g} to "
            f"{SWEEP_UA[1]:g} uA in {SWEEP_UA[2]:g} uA steps. A margin is the lesser of the ACM check's "
            "(node voltages) and ngspice's vdsat, every transistor; the range is the unbroken run of points "
            f"around I0 = {i0 * 1e6:g} uA with every margin at least {MARGIN_AIM_V * 1e3:g} mV; it must hold "
            f"I0 +- 0.5/M = {(i0 - half) * 1e6:g}-{(i0 + half) * 1e6:g} uA. A point where the sweeps from the "
            "operating point landed on a state with a node outside the rails is taken from the sweeps run back from "
            f"the far ends where it is inside them: {sum(p.get('from_back', False) for r in f.swing + f.spread for p in r['points'])} "
            "points of this study's sweeps.", "",
            "| corner | range, uA | least margin at I0 - 0.5/M | at I0 + 0.5/M | holds |", "|---|---|---|---|---|"]
    for r in f.swing:
        rng = swing_range(r["points"], i0)
        lo, hi = point_at(r["points"], i0 - half), point_at(r["points"], i0 + half)
        out.append(f"| {r['corner']} | {'none' if rng is None else f'{rng[0] * 1e6:.2f}-{rng[1] * 1e6:.2f}'} | "
                   f"{lo['worst'][0]} {_mv(lo['worst'][1])} | {hi['worst'][0]} {_mv(hi['worst'][1])} | "
                   f"{'yes' if holds(rng, i0, half) else 'no'} |")
    # spread
    out += ["", "## Bias spread (transistor mirrors from a flat and a PTAT reference)", "",
            "The sinks, the followers' sources and the tail's reference are mirrored by transistors "
            f"(nfet and pfet units of {NFET_UNIT[0]:g}/{NFET_UNIT[1]:g} um at {MIRROR_UNIT_UA:g} uA) from two ideal "
            "references: the flat one (the sinks, ib1 and I0) at 0.8 and 1.25 of nominal, the tail's at the lower "
            "and the higher of the sizer's law at that corner with and without the card's TC. Judged at the "
            "operating point (the output at I0 times the flat scale); the bench mirrors' outputs by ngspice's "
            "vdsat. The swing range at each case is given for reference.", "",
            "| corner | case | VS, V | least margin at the operating point | swing range, uA |", "|---|---|---:|---|---|"]
    for r in f.spread:
        p = point_at(r["points"], i0 * r["bias"].flat)
        rng = swing_range(r["points"], i0 * r["bias"].flat)
        out.append(f"| {r['corner']} | {r['bias'].name} | {p['vs']:.3f} | {p['worst'][0]} {_mv(p['worst'][1])} | "
                   f"{'none' if rng is None else f'{rng[0] * 1e6:.2f}-{rng[1] * 1e6:.2f}'} |")
    if f.k is not None:
        k = f.k
        out += ["", "## K_core at tt", "",
                f"Integration transient (douprim.corebench, a 1 uA square): slopes {k['slope_up']:.4g} and "
                f"{k['slope_dn']:.4g} A/s, K_core {k['k_sim']:.4g} /s against the sizer's {k['k_sizer']:.4g} /s "
                f"(ratio {k['ratio']:.3f}, held within 20%); f_u = 2 M K_core / 2 pi = {k['fu'] / 1e3:.1f} kHz "
                f"(the sizer: {k['fu_sizer'] / 1e3:.1f} kHz; window {k['window'][0] / 1e3:g}-{k['window'][1] / 1e3:g} kHz)."]
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--only", choices=["tt"], help="the tt points only (no document)")
    ap.add_argument("--design", type=Path, help="judge another design file (an earlier attempt, "
                    "design/attempts/); prints its report, writes no document")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    args = ap.parse_args(argv)
    corners = ["tt"] if args.only else list(spice.corners())
    runs = RUNS if args.design is None else RUNS / "attempts" / args.design.stem
    try:
        cell = cells.load(args.design) if args.design else cells.load()
        f = run_all(corners, args.jobs, full=not args.only, design=args.design, runs=runs)
        text = report(f, cell, corners, args.design)
    except (spice.SimError, StudyError, vdsat.RegionError, im3mod.Im3Error, cells.DesignError, OSError) as exc:
        print(f"douprim.studies.core_study: {exc}", file=sys.stderr)
        return 2
    return finish("douprim.studies.core_study", text, DOC if not args.only and args.design is None else None,
                  verdicts(f, cell))


if __name__ == "__main__":
    sys.exit(main())
