# ---------------------------------------------------------------------------
# core_on_bias.py the two cores on the bias cell
# ---------------------------------------------------------------------------
"""The two cores fed by the bias cell at every corner (benches/core_bias.sp.j2): every region
margin of both cells, and K_core of each core from the integration transient, so f_u = M (K_A +
K_B) / 2 pi per corner against the sizer's prediction and the specification's window (row fu).

    python3 -m douprim.studies.core_on_bias            # all seven corners; writes docs/core-on-bias.md
    python3 -m douprim.studies.core_on_bias --only tt  # the tt point (what CI runs), no doc

The K calibration (data/k_calibration.csv, the bias stage's input) comes from the core AC study's unity
crossing (douprim.studies.core_ac, the specification's figure); this study's transient K is a second
opinion beside it, and never writes the file.

No ideal current source is left in the bench: cci_bias gives ib1, the sinks and the tail references;
the bench's own elements (the outputs held at the subtractor's level, icm held and measured, a
servo at each input holding the output at half of icm's current, the test input) are named in the
deck's header. The card's xhigh_po TC is restored (douprim.spice.header). Run folders:
build/bench/core_bias/<corner>/.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from douprim import ROOT, cells, spice
from douprim import corebench
from douprim.measure import opcheck, regions, vdsat
from douprim.studies import parasitics
from douprim.sizer.data import KCAL_CSV, SizerError, load, read_kcal, window
from douprim.sizer.core import fu_terms
from douprim.sizer.core_search import build, read_choice
from douprim.sizer.bias import bias_laws, read_bias

RUNS = ROOT / "build" / "bench" / "core_bias"
DOC = ROOT / "docs" / "core-on-bias.md"
COMMAND = "python3 -m douprim.studies.core_on_bias"
CORE_SOURCE = "design/integrator.toml (a bench copy: cci_core with its extracted wiring, douprim.studies.parasitics)"
VICM = 0.9                      # V: icm's level (the common-mode loop is the subtractor issue's)
RAIL_V = 0.05                   # V past the rails at which a node makes the operating point false
FU_AGREE = 0.10                 # the agreement of f_u with the sizer's prediction
CORE_PORTS = ["in", "out", "vc", "ib1a", "ib1b", "isnk1", "isnk2", "itail", "vdd", "vss"]


class StudyError(RuntimeError):
    """A run that failed, or a value the study needs that is missing or not physical."""


def port_names(side: str) -> dict:
    """core port -> its net in the bench for core A or B."""
    return {"in": f"in{side}", "out": f"out{side}", "vc": f"vc{side}", "ib1a": f"ib1a_{side}",
            "ib1b": f"ib1b_{side}", "isnk1": f"isnk1_{side}", "isnk2": f"isnk2_{side}", "itail": f"itail_{side}",
            "vdd": "vdd", "vss": "vss"}


def bench_nodes(core, bias) -> list[str]:
    out = ["vdd", "vss", "ina", "inb", "outa", "outb", "vca", "vcb"] + [p for p in bias.ports if p not in ("vdd", "vss")]
    for side in ("a", "b"):
        out += [f"x{side}.{n}" for n in sorted(core.nets()) if n not in core.ports]
    out += [f"xbias.{n}" for n in sorted(bias.nets()) if n not in bias.ports and "_x" not in n]
    return out


def nodeset(core, bias, corner: str | None = None) -> str:
    """Start values of both cores' nets and strings (douprim.corebench.nodeset at the bias cell's laws)
    and of the bias cell's (douprim.biasbench.nodeset): an initial guess of the operating point only."""
    from douprim import biasbench
    flat = tail = 1.0
    if corner is not None:
        law = bias_laws(load(kcal_csv=None), corner, read_bias())
        flat, tail = law["flat"], law["tail"]
    cores = [corebench.nodeset(core, corner, flat, tail, f"x{s}.", port_names(s)) for s in ("a", "b")]
    return " ".join(cores) + " " + biasbench.nodeset(bias, corner=corner)


def wiring_note(pairs: dict) -> str:
    """The wiring's size for a bench header: pairs, and vc's share."""
    return (f"{len(pairs)} pairs, {sum(pairs.values()) * 1e12:.2f} pF in all, "
            f"{parasitics.totals(pairs).get('vc', 0.0) * 1e15:.0f} fF on vc")


def core_copy(core, folder: Path, source: str = CORE_SOURCE, pairs: dict | None = None) -> Path:
    """The core's bench copy with its extracted wiring (douprim.studies.parasitics.wired), in the run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cci_core.spice"
    try:
        path.write_text(parasitics.wired(core, source, pairs))
    except parasitics.ParasiticsError as exc:
        raise StudyError(str(exc)) from None
    return path


def deck(corner: str, tran: bool, core, bias, prints: list[str], core_path: Path,
         bias_path: Path | None = None) -> str:
    s = core.sizes
    return spice.bench_template("core_bias.sp.j2").render(
        corner=corner, header=spice.header(spice.corner(corner)), core=str(core_path),
        bias=str(bias_path or ROOT / "cells" / "cci_bias.spice"), vout=s["vout_v"], vicm=VICM, tran=tran,
        wiring=wiring_note(parasitics.read()),
        nodes=[f"v({n})" for n in bench_nodes(core, bias)], prints=prints, nodeset=nodeset(core, bias, spice.base(corner)))


def k_cores(vals: dict) -> dict:
    """K_core of each core from the transient: iout = -I(Vout); +iin flows into A and out of B."""
    try:
        iin_up, iin_dn = vals["iin_up"], vals["iin_dn"]
        a_up = -(vals["ia_up2"] - vals["ia_up1"]) / 3e-6
        a_dn = -(vals["ia_dn2"] - vals["ia_dn1"]) / 3e-6
        b_up = -(vals["ib_up2"] - vals["ib_up1"]) / 3e-6
        b_dn = -(vals["ib_dn2"] - vals["ib_dn1"]) / 3e-6
    except KeyError as exc:
        raise StudyError(f"the transient printed no {exc.args[0]}") from None
    if not (iin_up > 0.5e-6 and iin_dn < -0.5e-6):
        raise StudyError(f"the test input is {iin_up:.3g} A, then {iin_dn:.3g} A, not +-1 uA")
    out = {"k_a": (a_up / iin_up + a_dn / iin_dn) / 2, "k_b": -(b_up / iin_up + b_dn / iin_dn) / 2,
           "k_a_up": a_up / iin_up, "k_a_dn": a_dn / iin_dn, "k_b_up": -b_up / iin_up, "k_b_dn": -b_dn / iin_dn}
    bad = [k for k, x in out.items() if not (math.isfinite(x) and x > 0)]
    if bad:
        raise StudyError(f"K_core {bad} not positive: the output does not integrate the input with the expected sign")
    return out


def run_corner(corner: str, tran: bool = True, core=None, bias=None, folder: Path | None = None,
               bias_path: Path | None = None) -> dict:
    """One corner; bias_path: the bias cell's netlist when `bias` is a copy other than the cell's."""
    core = core or cells.load()
    bias = bias or cells.load(cells.DESIGN, "bias")
    us = {s: vdsat.units(core, f"x{s}") for s in ("a", "b")}
    us["bias"] = vdsat.units(bias, "xbias")
    prints = [p for u in us.values() for p in vdsat.wanted(u)]
    names = bench_nodes(core, bias)
    want = [f"v({n})" for n in names] + ["i(vouta)", "i(voutb)", "i(vicm)", "i(vdd)"] + prints
    if tran:
        want += [f"i{s}_{d}{k}" for s in "ab" for d in ("up", "dn") for k in "12"] + ["iin_up", "iin_dn"]
    folder = folder or RUNS / (corner + ("_tran" if tran else ""))
    vals = spice.run(deck(corner, tran, core, bias, prints, core_copy(core, folder), bias_path), folder, want)
    vdd = spice.corner(corner)["vdd"]
    try:
        wild = opcheck.rails(vals, vdd, RAIL_V, names)
    except opcheck.OpError as exc:
        raise StudyError(f"{corner}: {exc}") from None
    if wild:
        raise StudyError(f"{corner}: nodes {[n[2:-1] for n, _ in wild[:5]]} outside the rails: not a physical "
                         "operating point")
    text = (folder / "run.log").read_text()
    fit = regions.load_fit()
    res = {"corner": corner, "values": vals, "folder": folder,
           "iout_a": -vals["i(vouta)"], "iout_b": -vals["i(voutb)"], "icm": -vals["i(vicm)"],
           "idd": -vals["i(vdd)"], "ngspice": {}, "acm": {}}
    for s in ("a", "b", "bias"):
        res["ngspice"][s] = vdsat.margins(vals, us[s])
    for s, cell, prefix, ports in (("a", core, "xa.", port_names("a")), ("b", core, "xb.", port_names("b")),
                                   ("bias", bias, "xbias.", None)):
        det = regions.judge_file(text, spice.base(corner), cell, fit, prefix, ports)
        res["acm"][s] = {k: r["margin"] for k, r in det.items()}
    if tran:
        res.update(k_cores(vals))
    return res


def least(m: dict) -> tuple[str, float]:
    """(name, value) of the least margin (douprim.measure.vdsat.worst); fails on none."""
    try:
        return vdsat.worst(m)
    except vdsat.RegionError as exc:
        raise StudyError(str(exc)) from None


def per_member(m: dict) -> dict:
    """Unit margins (M7_3) folded to their member (M7), each member's least."""
    out = {}
    for k, x in m.items():
        name = k.rsplit("_", 1)[0] if k.rsplit("_", 1)[-1].isdigit() else k
        out[name] = min(out.get(name, math.inf), x)
    return out


def predictions() -> tuple:
    """corner -> the sizer's f_u and K_core at the bias cell's laws, and its calibrated f_u where the K
    calibration is committed (None otherwise: this study writes it); the window; the core."""
    data = load(kcal_csv=None)
    try:
        kcal = read_kcal(KCAL_CSV, data.corners)
    except SizerError:
        kcal = None
    d = build(data, read_choice())
    b = read_bias()
    out = {}
    for c in data.corners:
        law = bias_laws(data, c, b)
        f = fu_terms(data, c, d, True, law["tail"])
        out[c] = {"fu": f["fu"], "k": f["k_core"], "tail": law["tail"],
                  "fu_cal": f["fu"] * kcal[c] if kcal else None}
    return out, window(data.spec), d


def run_all(corners: list[str], jobs: int = 4) -> list[dict]:
    core, bias = cells.load(), cells.load(cells.DESIGN, "bias")
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return list(pool.map(lambda c: run_corner(c, True, core, bias), corners))


def judge(results: list[dict]) -> dict:
    """f_u per corner from the transient against the sizer and the window; the least margins."""
    pred, (lo, hi), d = predictions()
    rows = []
    for r in results:
        c = r["corner"]
        fu = d.m_sub * (r["k_a"] + r["k_b"]) / (2 * math.pi)
        p = pred[c]
        ng = {s: least(r["ngspice"][s]) for s in ("a", "b", "bias")}
        ac = {s: least(r["acm"][s]) for s in ("a", "b", "bias")}
        rows.append({"corner": c, "fu": fu, "fu_sizer": p["fu"], "ratio": fu / p["fu"], "fu_cal": p.get("fu_cal"),
                     "k_a": r["k_a"], "k_b": r["k_b"], "k_sizer": p["k"],
                     "in_window": lo <= fu <= hi, "agrees": abs(fu / p["fu"] - 1) <= FU_AGREE,
                     "ngspice": ng, "acm": ac, "iout_a": r["iout_a"], "iout_b": r["iout_b"], "icm": r["icm"],
                     "idd": r["idd"]})
    return {"rows": rows, "window": (lo, hi), "m_sub": d.m_sub, "i0": d.i0,
            "basis": f"MiM {d.mim_units} x {d.mim_side:g} um, tail share {d.tail_veb:g}"}


def doc(j: dict, seconds: float) -> str:
    """The study's document."""
    lo, hi = j["window"]
    rows = j["rows"]
    cmd = COMMAND
    L = [f"<!-- generated by douprim.studies.core_on_bias ({cmd}, make bias-study); do not edit -->",
         "# The two cores on the bias cell",
         "",
         f"Run: `{cmd}` (bench benches/core_bias.sp.j2), all seven corners, {seconds:.0f} s. Two cci_core "
         "fed by cci_bias; no ideal current source in the bench. Bench elements (named in the deck's header): "
         "each core's output held at the subtractor's level, icm held at "
         f"{VICM:g} V and measured, a servo at each input that holds the core's output at half of icm's current "
         "(the common-mode loop's task; frozen during the transient), the test input: a 1 uA square as one "
         "floating source from inb to ina (architecture 2.2). Each core carries every pair of its nets' wiring "
         f"from the drawn core's extraction ({wiring_note(parasitics.read())}; data/core_parasitics.csv) inside its "
         "copy in the run folder. The card's xhigh_po TC is restored in every deck.",
         "",
         "K_core of each core = the slope of its output over 3 us of each half of the square, over the input "
         f"(both halves averaged); f_u = M (K_A + K_B) / 2 pi with M = {j['m_sub']}. The sizer's prediction is its "
         "K_core at the bias cell's tail law (bias sizing document).",
         "",
         f"Design: {j['basis']}.",
         "",
         "The K calibration (data/k_calibration.csv) is the core AC study's, from the AC unity crossing (the "
         "specification's figure); this transient K is a second opinion, and its settling error (its f_u over the "
         "AC's, less 1) is in the core AC document. The column 'sizer calibrated' multiplies the sizer by that "
         "calibration; 'sim / sizer' is this run's ratio.",
         "",
         "| corner | K_A, /s | K_B, /s | f_u, kHz | sizer, kHz | sim / sizer | sizer calibrated, kHz | in 28-52 kHz | iout A, B, uA | icm, uA | I(vdd), uA |",
         "|---|---:|---:|---:|---:|---:|---:|---|---:|---:|---:|"]
    for r in rows:
        L.append(f"| {r['corner']} | {r['k_a']:.4g} | {r['k_b']:.4g} | {r['fu'] / 1e3:.2f} | {r['fu_sizer'] / 1e3:.2f} | "
                 f"{r['ratio']:.3f} | {(format(r['fu_cal'] / 1e3, '.2f') if r['fu_cal'] else 'none yet')} | {'yes' if r['in_window'] else '**no**'} | {r['iout_a'] * 1e6:.3f}, "
                 f"{r['iout_b'] * 1e6:.3f} | {r['icm'] * 1e6:.3f} | {r['idd'] * 1e6:.2f} |")
    out_w = [r["corner"] for r in rows if not r["in_window"]]
    off = [r["corner"] for r in rows if not r["agrees"]]
    fl, fh = min(rows, key=lambda r: r["fu"]), max(rows, key=lambda r: r["fu"])
    L += ["",
          f"f_u spans {fl['fu'] / 1e3:.2f} kHz ({fl['corner']}) to {fh['fu'] / 1e3:.2f} kHz ({fh['corner']}), a ratio "
          f"of {fh['fu'] / fl['fu']:.3f} against the window's {hi / lo:.3f}. "
          + (f"Outside the window: {', '.join(out_w)}." if out_w else "Every corner is inside the window.") + " "
          + (f"Beyond {FU_AGREE:.0%} of the sizer: {', '.join(off)}." if off else
             f"Every corner is within {FU_AGREE:.0%} of the sizer's prediction."),
          "",
          "I(vdd) is the bias cell and both cores; the outputs' currents come through the bench's output sources "
          "(the subtractor later), so the block draws about I(vdd) + iout A + iout B plus the subtractor's and the "
          "common-mode loop's own currents.",
          "",
          "## Region margins, mV (least of each cell; ngspice's vdsat per unit and the fitted ACM per device)",
          "",
          "| corner | core A (ngspice) | core B (ngspice) | bias (ngspice) | core A (ACM) | core B (ACM) | bias (ACM) |",
          "|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['corner']} | " + " | ".join(f"{r[k][s][0]} {r[k][s][1] * 1e3:+.0f}" for k in ("ngspice", "acm")
                                                     for s in ("a", "b", "bias")) + " |")
    bad = [(r["corner"], k, s, r[k][s]) for r in rows for k in ("ngspice", "acm") for s in ("a", "b", "bias")
           if r[k][s][1] < 0.030]
    L += ["",
          ("Under 30 mV: " + "; ".join(f"{c} {s} ({k}) {n} {m * 1e3:+.1f} mV" for c, k, s, (n, m) in bad) + "."
           if bad else "Every transistor of both cores and of the bias cell holds its intended region by 30 mV or "
           "more at every corner, by both checks."),
          ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--only", default="", help="comma-separated corners (no doc or calibration is written)")
    ap.add_argument("--jobs", type=int, default=4)
    args = ap.parse_args(argv)
    names = args.only.split(",") if args.only else list(spice.corners())
    t0 = time.time()
    try:
        j = judge(run_all(names, args.jobs))
    except (StudyError, spice.SimError, vdsat.RegionError, SizerError, cells.DesignError,
            parasitics.ParasiticsError) as exc:
        print(f"douprim.studies.core_on_bias: {exc}", file=sys.stderr)
        return 1
    text = doc(j, time.time() - t0)
    print(text)
    if not args.only:
        DOC.write_text(text)
        print(f"wrote {DOC}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
