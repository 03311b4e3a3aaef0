"""Second opinion on the region check (architecture, section 6, "regions"): the ACM margin from
node voltages (douprim.measure.regions) against ngspice's own vdsat (douprim.measure.vdsat) on
the schematic netlist of the core, per device.

    python3 -m douprim.studies.regions_check              # tt, then every other corner; writes docs/
    python3 -m douprim.studies.regions_check --no-write   # print only

The operating points are douprim.corebench.run_corner (bench benches/core.sp.j2, ideal bias
sources; run folders build/bench/core/<corner>/), at most two ngspice runs at once. The ACM
parameters are the fit table's (data/acm_fit.csv, douprim.fit).

Per logical device the ngspice side is the unit with the least margin among the member's
units; for a group in series it is the drain-end unit (unit 0), which carries the group's
intended region (the inner units are the long channel's linear part).

Writes (generated, committed): docs/region-check.md.
"""
from __future__ import annotations

import argparse
import dataclasses
import math
import sys
from concurrent.futures import ThreadPoolExecutor

from douprim import ROOT, acm, cells, corebench, spice
from douprim.measure import regions, vdsat

DOC = ROOT / "docs" / "region-check.md"
COMMAND = "python3 -m douprim.studies.regions_check"

# Inversion levels of the ACM (its usual bounds): weak below i_f = 1, strong above i_f = 100.
WEAK_TOP = 1.0
STRONG_BOTTOM = 100.0
# ACM VDSsat against ngspice's vdsat in moderate inversion (the band where the two definitions
# meet, see the document): the issue asks for agreement within less than 50 mV; 45 mV was set
# after this comparison was first run at tt.
AGREE_TOL_V = 0.045
KNOWN_V = 0.050        # a difference above this is listed as a known difference


def level(i_f: float) -> str:
    if i_f < WEAK_TOP:
        return "weak"
    if i_f > STRONG_BOTTOM:
        return "strong"
    return "moderate"


def compare(res: dict, cell, fit: dict, corner: str | None = None) -> list[dict]:
    """One row a logical device: the ACM's view (the check's default slope, and the plain ACM as a
    variant)
    against ngspice's vdsat of the compared unit. res: douprim.corebench.run_corner's result."""
    corner = corner or res["corner"]
    temp = spice.corners()[corner]["temp"]
    devs = regions.devices(cell)
    rows = regions.fit_rows(fit, corner, devs)
    volts = regions.cell_voltages(res["values"], cell, devs)
    acm_n = regions.details(volts, devs, rows, temp, regions.DEFAULT_SLOPE)
    acm_v = regions.details(volts, devs, rows, temp, "n")
    units = vdsat.units(cell)
    ng = res["margins"]
    vals = res["values"]
    out = []
    for d in devs:
        mine = [u for u in units if u.label.rsplit("_", 1)[0] == d.label]
        if not mine:
            raise regions.RegionError(f"{d.label}: no ngspice unit of this device")
        if d.series:
            unit = mine[0]
        else:
            unit = min(mine, key=lambda u: ng[u.label])
        try:
            ng_vds = abs(vals[f"@{unit.path}[vds]".lower()])
            ng_vdsat = abs(vals[f"@{unit.path}[vdsat]".lower()])
        except KeyError as exc:
            raise regions.RegionError(f"{d.label}: ngspice printed no {exc.args[0]}") from None
        a = acm_n[d.label]
        out.append({
            "label": d.label, "kind": d.kind, "intent": d.intent, "series": d.series, "unit": unit.label,
            "units": d.units, "i_f": a["i_f"], "level": level(a["i_f"]), "vds": a["vds"],
            "ng_vds": ng_vds, "ng_vdsat": ng_vdsat, "acm_vdssat": a["vdssat"],
            "ng_margin": ng[unit.label], "acm_margin": a["margin"],
            "d_margin": a["margin"] - ng[unit.label],
            "d_vdssat": None if d.series else a["vdssat"] - ng_vdsat,
            "acm_margin_plain": acm_v[d.label]["margin"],
            "d_margin_plain": acm_v[d.label]["margin"] - ng[unit.label],
            "phi_t": acm.phi_t(temp), "swapped": a["swapped"],
            "n": rows[d.label].n, "n_vsb": rows[d.label].n_vsb,
            "unit_w": d.unit_w, "unit_l": d.unit_l, "row_w": rows[d.label].w_um, "row_l": rows[d.label].l_um})
    return out


def run(corner: str, cell, fit: dict) -> list[dict]:
    return compare(corebench.run_corner(corner, cell=cell), cell, fit, corner)


def _mv(x, sign=True) -> str:
    if x is None:
        return "n/a"
    return f"{x * 1e3:+.0f}" if sign else f"{x * 1e3:.0f}"


def _span(rows: list[dict], key: str) -> str:
    xs = [r[key] for r in rows if r[key] is not None]
    if not xs:
        return "none"
    pts = [r[key] / r["phi_t"] for r in rows if r[key] is not None]
    if f"{min(xs) * 1e3:+.0f}" == f"{max(xs) * 1e3:+.0f}":
        return f"{xs[0] * 1e3:+.0f} mV ({pts[0]:+.1f} phi_t)"
    return (f"{min(xs) * 1e3:+.0f} to {max(xs) * 1e3:+.0f} mV ({min(pts):+.1f} to {max(pts):+.1f} phi_t)")


def _beyond(rows: list[dict]) -> str:
    far = [r for r in rows if abs(r["row_l"] - r["unit_l"]) > 1e-9]
    if not far:
        return "every unit's L is a grid length."
    return ("a unit longer than the grid takes its longest row (douprim.measure.regions.grid_l): "
            + ", ".join(f"{r['label']} (L {r['unit_l']:g} um on the {r['row_l']:g} um row)" for r in far) + ".")


def _corner_table(title: str, tt: list[dict], allr: dict, cols: list[str], cell) -> list[str]:
    """A table of one row a device and one column a corner, each cell cell(row of that corner)."""
    out = ["", title, "", "| device | " + " | ".join(cols) + " |", "|---|" + "---:|" * len(cols)]
    for i, r in enumerate(tt):
        out.append(f"| {r['label']} | " + " | ".join(cell(allr[c][i]) for c in cols) + " |")
    return out


def document(tt: list[dict], others: dict) -> str:
    names = ", ".join(["tt"] + list(others))
    text = [
        f"<!-- generated by douprim.studies.regions_check ({COMMAND}); do not edit -->",
        "# Region check: ACM margins from node voltages against ngspice's vdsat",
        "",
        f"Run: `{COMMAND}`: the core's operating point (douprim.corebench.run_corner, bench "
        "benches/core.sp.j2 on the schematic netlist cells/cci_core.spice, ideal bias sources; run "
        f"folders build/bench/core/<corner>/) at {names}; ACM parameters from data/acm_fit.csv "
        "(douprim.fit). Not run: the extracted netlist, mismatch samples, the block's own bias.",
        "",
        "The ACM margin is the check of the op bench's row \"regions\" (douprim.measure.regions: "
        "(VP - VS)/phi_t = (VG - VT0 - n_vsb VS)/(n phi_t) with the fit's n for the gate and its "
        "follower slope n_vsb for the source (douprim.acm, 'The body slope'), i_f from it, "
        "VDSsat = phi_t (sqrt(1 + i_f) + 3)). "
        "The ngspice margin is douprim.measure.vdsat's (BSIM4's vdsat of one unit): for a member "
        "of several units the least of its units, for a group in series its drain-end unit. "
        "Each device takes the fit row of its kind, its unit's L and its finger's W class; "
        + _beyond(tt) +
        " Margins are positive inside the intended region; a difference is ACM minus ngspice. "
        "For a device that is not a series group both checks see the same VDS, so the margin "
        "difference is the VDSsat difference with its sign turned for saturation.",
        "",
        "## Per device at tt",
        "",
        "| device | kind | meant | units | i_f | inversion | VDS, V | ngspice unit | ngspice vds, V | "
        "ngspice vdsat, mV | ACM VDSsat, mV | VDSsat ACM - ngspice, mV | ngspice margin, mV | "
        "ACM margin, mV | margin ACM - ngspice, mV | plain ACM margin, mV |",
        "|---|---|---|---:|---:|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for r in tt:
        text.append(
            f"| {r['label']} | {r['kind']} | {r['intent']} | {r['units']}{' series' if r['series'] else ''} | "
            f"{r['i_f']:.3g} | {r['level']} | {r['vds']:.3f} | {r['unit']} | {r['ng_vds']:.3f} | "
            f"{_mv(r['ng_vdsat'], False)} | {_mv(r['acm_vdssat'], False)} | {_mv(r['d_vdssat'])} | "
            f"{_mv(r['ng_margin'])} | {_mv(r['acm_margin'])} | {_mv(r['d_margin'])} | {_mv(r['acm_margin_plain'])} |")
    pt = tt[0]["phi_t"]
    by = {lv: [r for r in tt if r["level"] == lv and not r["series"]] for lv in ("weak", "moderate", "strong")}
    series = [r for r in tt if r["series"]]

    def labels(rows):
        return ", ".join(r["label"] for r in rows) or "none"

    text += [
        "",
        "## What the difference means",
        "",
        "The two VDSsat are two definitions. The ACM's (the dissertation's appendix A, eq. A10) is "
        "the VDS at which the drain's inversion charge has fallen to e^-4 (about 2%) of the "
        "source's: phi_t (q + 4), with q = sqrt(1 + i_f) - 1 the source's normalised charge. "
        "BSIM4's vdsat is (Vgsteff + 2 phi_t)/Abulk on a long channel: in weak inversion it tends "
        "to about 2 phi_t, where the ACM's tends to 4 phi_t. So in weak inversion the ACM's VDSsat "
        f"is larger by about 2 phi_t ({2 * pt * 1e3:.0f} mV at 27 C), whatever the device; in "
        "moderate inversion the charge terms grow at different rates (n q in Vgsteff against q) "
        "and the two meet; in strong inversion they part again through the slope: the ACM "
        "divides the gate overdrive by its constant n, BSIM4 by Abulk and the body effect at the "
        "device's own VSB.",
        "",
        f"At tt: weak inversion (i_f < {WEAK_TOP:g}): {labels(by['weak'])}, VDSsat ACM - ngspice "
        f"{_span(by['weak'], 'd_vdssat')}. Moderate inversion ({WEAK_TOP:g} <= i_f <= {STRONG_BOTTOM:g}): "
        f"{labels(by['moderate'])}, {_span(by['moderate'], 'd_vdssat')}. Strong inversion "
        f"(i_f > {STRONG_BOTTOM:g}): {labels(by['strong'])}, {_span(by['strong'], 'd_vdssat')}.",
        "",
        "A series group's margin is compared with its drain-end unit's: the ACM judges the whole "
        "channel (VDS from the group's drain to its source), ngspice one unit (VDS from the "
        "group's drain to the first inner node), so only the margins compare, not VDS or VDSsat. "
        "On the long-channel model the two margins both measure the drain's distance from "
        "pinch-off, VD - VP, and differ by phi_t ln(q_group/q_unit) (of order phi_t). At tt: "
        + ("; ".join(f"{r['label']} margin ACM - ngspice {_mv(r['d_margin'])} mV, plain ACM "
                     f"{_mv(r['d_margin_plain'])} mV" for r in series) or "no series group") + ".",
        "",
        "The column 'plain ACM' repeats the margin with the fit's n for the source too, VP = "
        "(VG - VT0)/n, the form first built; the rows used here have n "
        f"{min(r['n'] for r in tt):.2f}-{max(r['n'] for r in tt):.2f} and n_vsb "
        f"{min(r['n_vsb'] for r in tt):.2f}-{max(r['n_vsb'] for r in tt):.2f}. Where a device's source "
        "sits at its bulk the two are equal. Where VSB is large (M1 and M2, sources near 0.2-0.45 V) "
        "the fitted n overstates the body effect, so the plain form puts VP - VS too low: it gave M2 "
        "up to about 250 mV more margin than ngspice over the corners (the check seeing less danger "
        "than there is), which is why the check takes n_vsb for the source.",
        "",
        "## Known differences (more than 50 mV)",
        "",
    ]
    known = [r for r in tt if abs(r["d_margin"]) > KNOWN_V]
    if not known:
        text.append("None at tt.")
    for r in known:
        side = ("the ACM is the more cautious" if r["d_margin"] < 0 else
                "the ACM is the less cautious: it sees more margin than ngspice")
        what = (f"VDSsat ACM {_mv(r['acm_vdssat'], False)} mV against ngspice {_mv(r['ng_vdsat'], False)} mV"
                if r["d_vdssat"] is not None else
                f"whole group against its drain-end unit {r['unit']}")
        text.append(f"- {r['label']} ({r['kind']}, {r['intent']}, i_f {r['i_f']:.3g}, {r['level']} inversion): "
                    f"margin ACM {_mv(r['acm_margin'])} mV, ngspice {_mv(r['ng_margin'])} mV, difference "
                    f"{_mv(r['d_margin'])} mV; {what}; {side}. Plain ACM: {_mv(r['acm_margin_plain'])} mV "
                    f"(difference {_mv(r['d_margin_plain'])} mV).")
    mod = [abs(r["d_vdssat"]) for r in by["moderate"]]
    text += [
        "",
        f"The pytest cases in tests/test_regions.py run the operating point at tt once and hold every "
        f"device in moderate inversion (not a series group) to |ACM VDSsat - ngspice vdsat| <= "
        f"{AGREE_TOL_V * 1e3:.0f} mV (the largest at tt: "
        + (f"{max(mod) * 1e3:.0f} mV" if mod else "no such device, so the case fails") +
        "); that tolerance, under the issue's 50 mV, was set after this comparison was first run at "
        "tt. They also hold that a 50 mV shift of a device's drain voltage moves its ACM margin by "
        "50 mV (every device whose drain is not also its gate or bulk), and that each weak-inversion "
        "device's ACM VDSsat lies above ngspice's.",
    ]
    if others:
        cols = ["tt"] + list(others)
        allr = {"tt": tt} | others
        text += _corner_table("## Margin ACM - ngspice at every corner, mV (the check; the plain ACM after the slash)",
                              tt, allr, cols, lambda x: f"{_mv(x['d_margin'])} / {_mv(x['d_margin_plain'])}")
        text.append("| phi_t, mV | " + " | ".join(f"{allr[c][0]['phi_t'] * 1e3:.1f}" for c in cols) + " |")
        text += _corner_table("Inversion level at each corner (i_f of the check):", tt, allr, cols,
                              lambda x: f"{x['i_f']:.3g}")
        wk = [(c, x) for c in cols for x in allr[c] if x["level"] == "weak" and not x["series"]]
        if wk:
            pts = [x["d_vdssat"] / x["phi_t"] for _, x in wk]
            text += ["", f"Weak-inversion devices at every corner: VDSsat ACM - ngspice from {min(pts):.1f} "
                         f"to {max(pts):.1f} phi_t ({min(x['d_vdssat'] for _, x in wk) * 1e3:.0f} to "
                         f"{max(x['d_vdssat'] for _, x in wk) * 1e3:.0f} mV): the difference scales with "
                         "temperature as phi_t does, as a difference of definitions should."]
    return "\n".join(text) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default=",".join(spice.corners()),
                    help="corners to compare (tt always first); default every locked corner")
    ap.add_argument("--no-write", action="store_true")
    args = ap.parse_args(argv)
    try:
        allc = spice.corners()
        names = [c for c in args.corners.split(",") if c]
        unknown = [c for c in names if c not in allc]
        if unknown:
            raise regions.RegionError(f"unknown corners {unknown}")
        others = [c for c in names if c != "tt"]
        cell = cells.load()
        fit = regions.load_fit()
        with ThreadPoolExecutor(2) as pool:        # at most two ngspice runs at once
            jobs = {c: pool.submit(run, c, cell, fit) for c in ["tt"] + others}
            got = {c: j.result() for c, j in jobs.items()}
    except (vdsat.RegionError, spice.SimError, cells.DesignError) as exc:
        print(f"douprim.studies.regions_check: {exc}", file=sys.stderr)
        return 1
    text = document(got["tt"], {c: got[c] for c in others})
    print(text)
    if not args.no_write:
        DOC.write_text(text)
        print(f"wrote {DOC}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
