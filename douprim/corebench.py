"""The core's stack budget on the schematic (design-review R1): operating point at the
corners with every transistor's region by ngspice's vdsat, and the integration
transient with a 1 uA square input, its slope against K_core by hand.

    python3 -m douprim.corebench            # op at every corner, transient at tt; writes docs/
    python3 -m douprim.corebench --corners tt,ss_cold_rclow --no-docs

Writes (generated, committed): docs/core-op-table.md and docs/core-integration.png.
Run folders: build/bench/core/<corner>/.
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from douprim import ROOT, cells, spice
from douprim.measure import vdsat
from douprim.measure.settle import settle_time

RUNS = ROOT / "build" / "bench" / "core"
REQUIRED = ["tt", "ss_cold_rclow", "ff_hot_rclow"]       # the three corners
# start values of the operating point (the ideal bench has false solutions; see run_corner)
NODESET = {"vc": 1.0, "in": 0.3, "isnk1": 0.3, "isnk2": 0.3, "ib1a": 0.8, "ib1b": 0.8, "itail": 0.8,
           "d8": 0.7, "ta": 1.3, "tb": 1.3, "tm": 1.3, "tc": 1.4}
PHI_T = 0.025852  # kT/q at 27 C, V
STARTUP_UNIT_UA = 0.125   # the startup bench's mirrors give whole numbers of this current


def nodes(cell) -> list[str]:
    """Every net of the cell as the bench names it: ports by their own name, inner nets under
    the instance (xdut.d8); the series stacks' and strings' inner nodes are left out."""
    inner = sorted(n for n in cell.nets() if n not in cell.ports)
    return [p for p in cell.ports] + [f"xdut.{n}" for n in inner]


STRING_SPREAD_V = 0.002        # start of ta and tb either side of the string's midpoint


def start_values(corner: str | None = None, flat: float = 1.0, tail: float = 1.0) -> dict:
    """Start values of the core's nets: NODESET, and at a corner the sizer's stack (douprim.sizer.core.stack:
    the fitted ACM with the flat currents and the tail at `flat` and `tail` of nominal, I0 out, no input)
    for VS (in, isnk1, isnk2), vc, ib1a, ib1b, the tail nodes and d8, and the tail mirror's gate (M11 at
    its reference). A guess only: from NODESET's fixed values ngspice's first Newton step was singular at
    ss_cold_rclow once the degeneration was xhigh_po. The string's ends start STRING_SPREAD_V apart: a
    split tail's string carries almost no current."""
    out = dict(NODESET)
    if corner is None:
        return out
    from douprim.sizer.core import stack
    from douprim.sizer.core_search import build, read_choice
    from douprim.sizer.data import load
    from douprim.sizer.devices import Mos, vg_sat
    data = load(kcal_csv=None)
    d = build(data, read_choice())
    st = stack(data, corner, d, flat, d.i0 * flat, tail=tail)
    if st["fails"]:
        return out
    m11 = Mos("pfet", d.tail.unit_w, d.tail.unit_l, units=d.tail_ratio[0])
    out.update({n: st["vs"] for n in ("in", "isnk1", "isnk2")})
    out.update({"vc": st["vc"], "ib1a": st["ib1a"], "ib1b": st["ib1b"], "d8": st["d8"],
                "ta": st["ta"] + STRING_SPREAD_V, "tb": st["ta"] - STRING_SPREAD_V, "tm": st["ta"], "tc": st["ta"],
                "itail": data.corners[corner]["vdd"] - vg_sat(data, corner, m11, d.tail_ref * tail, 0.0)})
    return out


def string_starts(cell, start: dict) -> dict:
    """Start values of the core's resistor strings' inner nodes (douprim.biasbench.string_nodes, spaced
    evenly between the string's ends, as the bias cell's are) and of each unit's body ends inside the kit's
    subcircuit (the width's wrapper x0 of the generic sky130_fd_pr__res_xhigh_po, whose body runs from t1
    to t2 between the two heads), at the unit's middle: left free, they start at 0 V, far from the string,
    where the xhigh_po body's voltage law misleads the first Newton step."""
    from douprim.biasbench import string_nodes
    out = {}
    for node, a, b, frac in string_nodes(cell):
        if a in start and b in start:
            out[node] = start[a] + (start[b] - start[a]) * frac
    from douprim.primitives.resistor import ResistorString
    for inst in cell.instances:
        if not isinstance(inst.primitive, ResistorString):
            continue
        for (name, (a, b, _)), r in zip(inst.members, inst.primitive.ratio):
            if a not in start or b not in start:
                continue
            units = r * inst.primitive.multiplier
            for k in range(units):
                mid = start[a] + (start[b] - start[a]) * (k + 0.5) / units
                out[f"x{name.lower()}_{k}.x0.t1"] = out[f"x{name.lower()}_{k}.x0.t2"] = mid
    return out


def nodeset(cell, corner: str | None = None, flat: float = 1.0, tail: float = 1.0, prefix: str = "xdut.",
            portmap: dict | None = None) -> str:
    """The .nodeset pairs of the core's nets (start_values) and of its strings (string_starts): inner nets
    under `prefix`, ports by portmap (default: their own name); vdd and vss are left to their sources."""
    start = start_values(corner, flat, tail)
    portmap = portmap or {p: p for p in cell.ports}
    pairs = [(portmap[n], start[n]) for n in cell.ports if n in start and n not in ("vdd", "vss")]
    pairs += [(f"{prefix}{n}", start[n]) for n in sorted(cell.nets()) if n not in cell.ports and n in start]
    pairs += [(f"{prefix}{n}", x) for n, x in string_starts(cell, start).items()]
    return " ".join(f"v({n})={x:.4g}" for n, x in pairs)


def deck(cell, corner_name: str, tran: bool, prints: list[str], netlist: Path | None = None,
         seed: int | None = None) -> str:
    """The core bench's deck; with a seed, on the kit's mismatch section of the corner's process
    with `.option seed` fixing the draws."""
    s = cell.sizes
    corner = spice.corners()[corner_name]
    names = nodes(cell)
    header = (spice.header(corner) if seed is None
              else spice.header(corner, mismatch=True) + f".option seed={int(seed)}\n")
    return spice.bench_template("core.sp.j2").render(
        corner=corner_name, header=header, netlist=str(netlist or ROOT / "cells" / "cci_core.spice"),
        vout=s["vout_v"], ib1=s["ib1_ua"], isnk=s["isnk_ua"], itail=s["itail_ref_ua"], i0=s["i0_ua"],
        tail=s["itail_ua"], tran=tran, prints=prints, nodes=[f"v({n})" for n in names], nodeset=nodeset(cell, corner_name))


def small_signal(cell) -> list[str]:
    """Vectors the hand calculation of K_core reads: gm of the pair's M7 units, gm and gmbs of M3."""
    out = []
    for u in vdsat.units(cell):
        if u.label.startswith("M7_"):
            out += [f"@{u.path}[gm]", f"@{u.path}[gmbs]"]
        if u.label == "M3_0":
            out += [f"@{u.path}[gm]", f"@{u.path}[gmbs]"]
        if u.label in ("M3_0", "M5_0", "M7_0"):
            out.append(f"@{u.path}[vth]")
    return out


def run_corner(corner: str, tran: bool = False, cell=None, netlist: Path | None = None,
               folder: Path | None = None, extra: list[str] = ()) -> dict:
    """The operating point (and with tran the integration transient) of one core at a corner.
    cell and netlist default to the design file's core and cells/cci_core.spice; a variant (a
    copy of the design netlisted elsewhere) passes both, and its own run folder; extra names
    more vectors to print at the operating point."""
    cell = cell or cells.load()
    us = vdsat.units(cell)
    prints = vdsat.wanted(us) + small_signal(cell) + list(extra)
    names = nodes(cell)
    want = [f"v({n})" for n in names] + ["i(vout)", "i(vdd)", "v(x)"] + prints
    if tran:
        want += ["iout_up1", "iout_up2", "iout_dn1", "iout_dn2"]
    folder = folder or RUNS / (corner + ("_tran" if tran else ""))
    vals = spice.run(deck(cell, corner, tran, prints, netlist), folder, want)
    vdd = spice.corners()[corner]["vdd"]
    wild = [n for n in names if not -0.05 <= vals[f"v({n})"] <= vdd + 0.05]
    if wild:
        raise spice.SimError(f"{corner}: the operating point is not physical (nodes {wild} outside the "
                             "rails); ngspice settled on a false solution of the ideal bench")
    result = {"corner": corner, "values": vals, "folder": folder,
              "margins": vdsat.margins(vals, us), "iout_ua": -vals["i(vout)"] * 1e6,
              "iin_ua": vals["v(x)"],          # 1 V at the servo node injects 1 uA
              "idd_ua": -vals["i(vdd)"] * 1e6}
    result["worst"] = vdsat.worst(result["margins"])
    if tran:
        up = (-(vals["iout_up2"] - vals["iout_up1"])) / 3e-6
        dn = (-(vals["iout_dn2"] - vals["iout_dn1"])) / 3e-6
        result["slope_up"], result["slope_dn"] = up, dn      # A/s for +1 uA and -1 uA
    return result


def hand_k(cell, res: dict) -> dict:
    """K_core = [(W2/L2)/(W1/L1)] Gm/(n C), output over input (architecture 2.1), by hand:
    W/L from the design file, Gm = the pair's gm (ngspice op, both M7 units), n = (gm+gmbs)/gm
    of the follower M3 (its source moves 1/n of its gate). The pair is degenerated by R (R1a +
    R1b between its sources, the n-well on their midpoint): Gm = gm / (1 + (gm + gmbs) R / 2). R and C from the kit's values at tt
    (data/kit_corners.csv: the resistor's ohm per um and heads, by douprim.sizer.core.r_unit; MiM area and
    perimeter)."""
    from douprim import fit as fitmod
    k = fitmod.load_kit(corners=list(spice.corners()))["tt"]
    dev = {i.names[0]: i.primitive for i in cell.instances}
    ratio = dev["M2"].w_over_l / dev["M1"].w_over_l
    v = res["values"]
    us = {u.label: u.path for u in vdsat.units(cell)}
    gm = sum(v[f"@{us[k]}[gm]".lower()] for k in us if k.startswith("M7_"))
    gmbs = sum(v[f"@{us[k]}[gmbs]".lower()] for k in us if k.startswith("M7_"))
    gm3, gmbs3 = v[f"@{us['M3_0']}[gm]".lower()], v[f"@{us['M3_0']}[gmbs]".lower()]
    n = (gm3 + gmbs3) / gm3
    mim = dev["C1"]
    c = mim.multiplier * (k.c_mim_area_f_per_um2 * mim.w * mim.l + k.c_mim_perim_f_per_um * 2 * (mim.w + mim.l))
    res = dev.get("R1a")
    if res is not None:
        from douprim.sizer.core import r_unit
        from douprim.sizer.data import SizerError, load
        try:
            unit = r_unit(load(kcal_csv=None), "tt", res.kind, res.w, res.l)
        except SizerError as exc:
            raise spice.SimError(f"hand_k: {exc}") from None
        r = sum(res.ratio) * res.multiplier * unit
    else:
        r = 0.0
    gm_deg = gm / (1.0 + (gm + gmbs) * r / 2.0)      # the sources move against the well: gm + gmbs
    # weak-inversion estimate of the pair's gm for comparison: I/(n_p phi_t), n_p = 1.3
    gm_wi = (cell.sizes["itail_ua"] * 1e-6 / 2) / (1.3 * PHI_T)
    return {"ratio": ratio, "gm": gm, "gm_deg": gm_deg, "r": r, "gm_wi": gm_wi, "n": n, "c": c,
            "k": ratio * gm_deg / (n * c)}


def table(results: list[dict], cell) -> tuple[str, str]:
    labels = list(results[0]["margins"])
    head = "| device | " + " | ".join(r["corner"] for r in results) + " |\n"
    head += "|---|" + "---:|" * len(results) + "\n"
    rows = ""
    for lab in labels:
        rows += f"| {lab} | " + " | ".join(f"{r['margins'][lab] * 1e3:+.0f}" for r in results) + " |\n"
    text = "| node (V) | " + " | ".join(r["corner"] for r in results) + " |\n|---|" + "---:|" * len(results) + "\n"
    for n in nodes(cell):
        text += f"| {n.replace('xdut.', '')} | " + " | ".join(f"{r['values'][f'v({n})']:.3f}" for r in results) + " |\n"
    us = {u.label: u.path for u in vdsat.units(cell)}
    for lab in ("M3_0", "M5_0", "M7_0"):
        text += f"| {lab} vth (ngspice), V | " + " | ".join(
            f"{abs(r['values'][f'@{us[lab]}[vth]'.lower()]):.3f}" for r in results) + " |\n"
    text += "| VGS of M2 (vdd - isnk2), V | " + " | ".join(
        f"{spice.corners()[r['corner']]['vdd'] - r['values']['v(isnk2)']:.3f}" for r in results) + " |\n"
    text += "| I(out), uA | " + " | ".join(f"{r['iout_ua']:.3f}" for r in results) + " |\n"
    text += "| servo DC input, uA | " + " | ".join(f"{r['iin_ua']:.4f}" for r in results) + " |\n"
    text += "| I(vdd), uA | " + " | ".join(f"{r['idd_ua']:.2f}" for r in results) + " |\n"
    worst = "| worst | " + " | ".join(f"{r['worst'][0]} {r['worst'][1] * 1e3:+.0f}" for r in results) + " |\n"
    return text, head + rows + worst


def plot(res: dict, hand: dict, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    data = np.loadtxt(res["folder"] / "integration.txt")
    t, iout, iin = data[:, 0] * 1e6, data[:, 1] * 1e6, data[:, 3] * 1e6
    fig, ax = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True, dpi=100)
    ax[0].plot(t, iin, lw=1)
    ax[0].set_ylabel("input, uA")
    ax[1].plot(t, iout, lw=1, color="C1")
    ax[1].set_ylabel("output, uA")
    ax[1].set_xlabel("time, us")
    ax[0].set_title(f"cci_core, {res['corner']}: slope {res['slope_up'] / 1e6 * 1e6:.3g} uA/us per uA "
                    f"(hand K_core {hand['k'] / 1e6:.3g})", fontsize=9)
    fig.text(0.01, 0.01, "generated by douprim.corebench (make core-bench)", fontsize=6, color="gray")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default=",".join(spice.corners()))
    ap.add_argument("--no-docs", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--startup", action="store_true",
                    help="run the power-up study (second review, case 2) instead; writes docs/core-startup.md")
    args = ap.parse_args(argv)
    cell = cells.load()
    if args.startup:
        return startup_study(cell, args.corners.split(",") if args.corners != ",".join(spice.corners())
                             else REQUIRED, args.jobs, not args.no_docs)
    names = args.corners.split(",")
    try:
        with ThreadPoolExecutor(args.jobs) as pool:
            jobs = [pool.submit(run_corner, c, False, cell) for c in names]
            jobs.append(pool.submit(run_corner, "tt", True, cell))
            results = [j.result() for j in jobs]
    except (spice.SimError, vdsat.RegionError) as exc:
        print(f"douprim.corebench: {exc}", file=sys.stderr)
        return 1
    ops, tran = results[:-1], results[-1]
    nodes, regions = table(ops, cell)
    hand = hand_k(cell, tran)
    bad = [r["corner"] for r in ops if r["worst"][1] <= 0]
    summary = (f"K_core by hand: ratio {hand['ratio']:.4f} x Gm {hand['gm_deg'] * 1e6:.2f} uS (the pair's gm "
               f"{hand['gm'] * 1e6:.2f} uS degenerated by R1 = {hand['r'] / 1e3:.0f} kOhm; an undegenerated "
               f"weak-inversion estimate would be {hand['gm_wi'] * 1e6:.2f} uS) / (n {hand['n']:.3f} x C "
               f"{hand['c'] * 1e12:.2f} pF) = {hand['k']:.4g} /s\n"
               f"transient slope at tt: {tran['slope_up']:.4g} A/s for +1 uA, {tran['slope_dn']:.4g} A/s "
               f"for -1 uA, i.e. K_core = {tran['slope_up'] / 1e-6:.4g} and {-tran['slope_dn'] / 1e-6:.4g} /s; "
               f"simulated over hand {tran['slope_up'] / 1e-6 / hand['k']:.3f}\n")
    print(nodes, regions, summary, sep="\n")
    if not args.no_docs:
        doc = ROOT / "docs" / "core-op-table.md"
        doc.write_text("<!-- generated by douprim.corebench (make core-bench); do not edit -->\n"
                       "# cci_core operating point on the schematic\n\n"
                       f"Run: `python3 -m douprim.corebench` (bench benches/core.sp.j2, ideal bias "
                       f"sources), corners {', '.join(names)}; transient at tt.\n\n"
                       "## Node voltages\n\n" + nodes +
                       "\n## Region margins, mV (positive: in the intended region, by ngspice's vdsat)\n\n"
                       "M1 units are meant to be in triode (margin = |vdsat| - |vds|); M2_1..M2_3 are the inner\n"
                       "units of M2's series stack, the long channel's linear part (triode too); every other\n"
                       "transistor is meant to be saturated (margin = |vds| - |vdsat|).\n\n" + regions +
                       "\n## Integration\n\n" + summary.replace("\n", "\n\n"))
        plot(tran, hand, ROOT / "docs" / "core-integration.png")
        print(f"wrote {doc} and docs/core-integration.png")
    if bad:
        print(f"douprim.corebench: a transistor is out of its intended region at {bad}", file=sys.stderr)
        return 1
    return 0



# -- second review, case 2: does the core leave its power-up state? ------------------------
def whole_units(value_ua: float, unit_ua: float, what: str) -> int:
    """How many bench-mirror units of unit_ua make value_ua; not a whole number (or none) fails."""
    m = value_ua / unit_ua
    if abs(m - round(m)) > 1e-9 or round(m) < 1:
        raise spice.SimError(f"{what} = {value_ua} uA is not a whole number of the bench mirrors' "
                             f"{unit_ua} uA units")
    return round(m)


def run_startup(corner: str, ramp: float, loop: bool, cell=None) -> dict:
    """Supply ramp from 0 V with the capacitor empty (uic); bench mirrors stand in for the bias
    cell and, with loop=True, a PI servo at `in` stands in for the block's DC loops. Returns the
    settling times of vc and of the output current into 2% of the operating point's values
    (the operating point of run_corner, the running state), or None when they never settle."""
    import numpy as np
    cell = cell or cells.load()
    op = run_corner(corner, cell=cell)
    s = cell.sizes
    stop = 1e-6 + ramp + 1e-3
    mult = {key: whole_units(s[key], STARTUP_UNIT_UA, key) for key in ("ib1_ua", "isnk_ua", "itail_ref_ua")}
    text = spice.bench_template("core_startup.sp.j2").render(
        corner=corner, header=spice.header(spice.corners()[corner]),
        netlist=str(ROOT / "cells" / "cci_core.spice"), ramp=ramp, vout=s["vout_v"], i0=s["i0_ua"],
        loop=loop, step=f"{stop / 20000:.3g}", stop=f"{stop:.4g}", isnk_m=mult["isnk_ua"],
        tail_m=mult["itail_ref_ua"], ib1_m=mult["ib1_ua"], unit=STARTUP_UNIT_UA)
    folder = RUNS / f"startup_{corner}_{ramp:g}_{'loop' if loop else 'open'}"
    spice.run(text, folder, ["vc_end", "iout_end"])
    data = np.loadtxt(folder / "startup.txt")
    t, vc, iout = data[:, 0], data[:, 1], data[:, 3]
    t_up = 1e-6 + ramp

    def settle(x, ref):
        return settle_time(t, x, ref, band=0.02, start=t_up)

    vc_op, i_op = op["values"]["v(vc)"], op["iout_ua"] * 1e-6
    return {"corner": corner, "ramp": ramp, "loop": loop, "stop": stop,
            "vc_op": vc_op, "iout_op": i_op, "vc_end": float(vc[-1]), "iout_end": float(iout[-1]),
            "vc_settle": settle(vc, vc_op), "iout_settle": settle(iout, i_op),
            "vc_max_early": float(vc[t <= t_up].max()) if np.any(t <= t_up) else float("nan")}


def startup_study(cell, names: list[str], jobs: int, docs: bool) -> int:
    cases = [(c, r, l) for c in names for r in (10e-6, 1e-3) for l in (True, False)]
    try:
        with ThreadPoolExecutor(jobs) as pool:
            res = list(pool.map(lambda a: run_startup(*a, cell=cell), cases))
    except spice.SimError as exc:
        print(f"douprim.corebench: {exc}", file=sys.stderr)
        return 1

    def us(x):
        return "never (within 1 ms)" if x is None else f"{x * 1e6:.0f}"
    text = ("| corner | ramp | DC loop | vc at op, V | vc at end, V | I(out) at end, uA | vc settles, us | "
            "I(out) settles, us |\n|---|---|---|---:|---:|---:|---:|---:|\n")
    for r in res:
        text += (f"| {r['corner']} | {r['ramp'] * 1e6:g} us | {'PI servo' if r['loop'] else 'none'} | "
                 f"{r['vc_op']:.3f} | {r['vc_end']:.3f} | {r['iout_end'] * 1e6:.3f} | {us(r['vc_settle'])} | "
                 f"{us(r['iout_settle'])} |\n")
    print(text)
    if docs:
        (ROOT / "docs" / "core-startup.md").write_text(
            "<!-- generated by douprim.corebench --startup (make core-startup); do not edit -->\n"
            "# cci_core from power-up (second review, case 2)\n\n"
            "Run: `python3 -m douprim.corebench --startup` (bench benches/core_startup.sp.j2): the supply "
            "ramps from 0 V with the capacitor empty (`uic`); bench mirrors stand in for the bias cell; "
            "'PI servo' is a loop at `in` standing in for the block's DC loops (crossover near 5 kHz), "
            "'none' leaves the core to itself. Settling: the time after the ramp's end from which vc and "
            "the output current stay within 2% of the operating point's values (the running state); "
            "each run lasts 1 ms past the ramp.\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
