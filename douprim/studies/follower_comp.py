# ---------------------------------------------------------------------------
# follower_comp.py   compensation forms of the core's follower loops
# ---------------------------------------------------------------------------
"""The core's flipped-follower loops compensated: forms tried on the two cores on the bias cell.

    python3 -m douprim.studies.follower_comp             # every form, all corners; writes the document and
                                                         # data/follower_comp.toml (the chosen form)
    python3 -m douprim.studies.follower_comp --only tt   # every form at tt, nothing written
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, fields, replace
from pathlib import Path

from douprim import ROOT, cells, spice
from douprim.cells import Instance
from douprim.measure import acfit, finite
from douprim.sizer.core import RZ_W, compensation_parts, mim_f
from douprim.sizer.data import SizerError, load
from douprim.studies import core_ac as ca
from douprim.studies import core_on_bias as cob
from douprim.studies import finish, parasitics

RUNS = ROOT / "build" / "study" / "follower_comp"
DOC = ROOT / "docs" / "follower-comp.md"
DATA = ROOT / "data" / "follower_comp.toml"
COMMAND = "python3 -m douprim.studies.follower_comp"
SOURCE = "design/integrator.toml (a compensation form of douprim.studies.follower_comp, in a run folder)"

# targets: the core AC study's
PM_MIN_DEG, GM_MIN_DB = ca.PM_AIM_DEG, ca.GM_AIM_DB   # both loops, every corner, with and without the routing C
PM_AIM_DEG = 60.0                       # the project's aim
MAG_AIM_DB = ca.MAG_CORE_DB             # H within this of the ideal line to 2 MHz (the subtractor keeps 0.3)
PEAK_MAX_DB = ca.PEAK_MAX_DB            # no rise of H over the line from 2 to 10 MHz past this
ROOM_MIN = ca.ROOM_AIM                  # f_u's room to each end of row fu's window

UNIT_A = 0.25e-6                        # one unit of the bias cell's ib1 sources and sinks
COMP_NAMES = ("CC1", "CC2", "RZ1", "RZ2", "CS1", "CS2", "CB1")
JOIN = {"z1": "ib1b", "z2": "ib1a"}     # a form without the nulling resistors: their nodes' wiring goes here


class StudyError(RuntimeError):
    """A form that cannot be built or run, or a figure that could not be made."""


@dataclass(frozen=True)
class Form:
    """One compensation form: MiM sizes (w, l) in um of one unit, the nulling resistor as (units, l),
    the currents in uA; None leaves the part out."""
    name: str
    what: str
    cc: tuple | None = None             # Miller MiM from each follower PMOS's gate node to its drain
    rz: tuple | None = None             # a series xhigh_po with each Miller MiM (the nulling resistor)
    cs: tuple | None = None             # MiM from each gate node to vdd
    cb: tuple | None = None             # MiM across the pair's degeneration (ta to tb)
    ib1_ua: float = 0.5                 # each follower's current (the bias cell's ib1 sources)
    isnk_ua: float = 3.25               # each sink
    shunt_units: int | None = None      # M5/M6 units a side (None: the design's)


# the forms tried, every one at every corner with and without the routing capacitance
FORMS = (
    Form("none", "no compensation, the design's currents"),
    Form("miller_0p2", "Miller MiM 0.2 pF", cc=(10.0, 10.0)),
    Form("miller_0p3", "Miller MiM 0.3 pF", cc=(12.2, 12.2)),
    Form("miller_0p5", "Miller MiM 0.5 pF", cc=(15.8, 15.8)),
    Form("nulled_0p3", "Miller MiM 0.3 pF with a 14.5 kOhm xhigh_po", cc=(12.2, 12.2), rz=(1, 5.0)),
    Form("nulled_0p5", "Miller MiM 0.5 pF with a 14.5 kOhm xhigh_po", cc=(15.8, 15.8), rz=(1, 5.0)),
    Form("shunt_0p5", "MiM 0.5 pF from the gate node to vdd", cs=(15.8, 15.8)),
    Form("shunt_1p0", "MiM 1.0 pF from the gate node to vdd", cs=(22.4, 22.4)),
    Form("shunt_2p0", "MiM 2.0 pF from the gate node to vdd", cs=(22.4, 22.4, 2)),
    Form("shunts_half", "M5/M6 two units a side (half the width)", shunt_units=2),
    Form("currents", "ib1 1.5 uA, sinks 5.25 uA", ib1_ua=1.5, isnk_ua=5.25),
    Form("currents_miller_0p5", "ib1 1.5 uA, sinks 5.25 uA, Miller MiM 0.5 pF", cc=(15.8, 15.8), ib1_ua=1.5,
         isnk_ua=5.25),
    Form("currents_nulled_0p5", "ib1 1.5 uA, sinks 5.25 uA, Miller MiM 0.5 pF with a 14.5 kOhm xhigh_po",
         cc=(15.8, 15.8), rz=(1, 5.0), ib1_ua=1.5, isnk_ua=5.25),
    Form("currents_nulled_0p5_bypass_0p4", "as currents_nulled_0p5, and a 0.4 pF MiM across the degeneration",
         cc=(15.8, 15.8), rz=(1, 5.0), cb=(14.1, 14.1), ib1_ua=1.5, isnk_ua=5.25),
    Form("small_nulled_0p5_bypass_0p4", "ib1 1.0 uA, sinks 4.25 uA, Miller MiM 0.5 pF with a 14.5 kOhm xhigh_po, "
         "a 0.4 pF MiM across the degeneration", cc=(15.8, 15.8), rz=(1, 5.0), cb=(14.1, 14.1), ib1_ua=1.0,
         isnk_ua=4.25),
)


# -- the forms' cells -------------------------------------------------------------------------------
def strip(core) -> list[Instance]:
    """The core's instances without any compensation part."""
    return [i for i in core.instances if not set(i.names) & set(COMP_NAMES)]


def core_form(core, form: Form) -> cells.Cell:
    """The core with the form's parts (douprim.sizer.core.compensation_parts, as the sizer builds them) and
    M5/M6's units in place of the design's compensation."""
    inst = []
    for i in strip(core):
        if form.shunt_units is not None and "M5" in i.names:
            i = Instance(replace(i.primitive, multiplier=form.shunt_units), i.members)
        inst.append(i)
    try:
        parts = compensation_parts(form.cc, form.rz, form.cs, form.cb, core.sizes.get("tail_form", "split"))
        inst += [cells.device(prim, p, members, f"form {form.name}") for prim, p, members in parts]
    except (SizerError, cells.DesignError) as exc:
        raise StudyError(str(exc)) from None
    sizes = dict(core.sizes, ib1_ua=form.ib1_ua, isnk_ua=form.isnk_ua)
    return cells.Cell(core.name, core.ports, inst, sizes)


def units(current_ua: float, what: str) -> int:
    n = current_ua * 1e-6 / UNIT_A
    if abs(n - round(n)) > 1e-6 or round(n) < 1:
        raise StudyError(f"{what} of {current_ua:g} uA is not a whole number of {UNIT_A * 1e6:g} uA units")
    return round(n)


def bias_form(bias, form: Form) -> cells.Cell:
    """The bias cell with its ib1 sources and sinks at the form's currents (units of UNIT_A)."""
    want = {"PIB1": units(form.ib1_ua, "ib1"), "NISNK": units(form.isnk_ua, "a sink")}
    inst, seen = [], set()
    for i in bias.instances:
        ratio = list(i.primitive.ratio)
        hit = False
        for k, name in enumerate(i.names):
            for prefix, n in want.items():
                if name.startswith(prefix):
                    ratio[k] = n
                    seen.add(prefix)
                    hit = True
        if hit:
            i = Instance(replace(i.primitive, ratio=tuple(ratio)), i.members)
        inst.append(i)
    if seen != set(want):
        raise StudyError(f"the bias cell has no outputs {sorted(set(want) - seen)}")
    return cells.Cell(bias.name, bias.ports, inst, bias.sizes)


def wiring(core_v) -> dict:
    """The drawn core's wiring for a form: nodes the form lacks (the nulling resistors' z1, z2) taken onto
    the gate nodes; any other net of the table that the form lacks fails."""
    try:
        return parasitics.for_copy(core_v, SOURCE, JOIN)
    except parasitics.ParasiticsError as exc:
        raise StudyError(f"the form lacks the drawn core's nets: {exc}") from None


# -- costs ------------------------------------------------------------------------------------------
def mim_pf(data, size) -> float:
    """A MiM of size (w, l) or (w, l, units) at tt (douprim.sizer.core.mim_f), pF."""
    return mim_f(data, "tt", size[0], size[1], size[2] if len(size) > 2 else 1) * 1e12


def area_um2(form: Form) -> float:
    """The parts' drawn area in one core (MiM units and resistor bodies), um2."""
    def one(size):
        return size[0] * size[1] * (size[2] if len(size) > 2 else 1)
    a = 0.0
    for size in (form.cc, form.cs):
        if size is not None:
            a += 2 * one(size)
    if form.cb is not None:
        a += one(form.cb)
    if form.rz is not None:
        a += 2 * form.rz[0] * form.rz[1] * RZ_W
    return a


# -- runs -------------------------------------------------------------------------------------------
def run_one(form: Form, corner: str, core, bias) -> dict:
    folder = RUNS / form.name / corner
    core_v, bias_v = core_form(core, form), bias_form(bias, form)
    folder.mkdir(parents=True, exist_ok=True)
    bias_path = folder / "cci_bias.spice"
    bias_path.write_text(bias_v.netlist(source=SOURCE))
    try:
        r = ca.run_corner(corner, core_v, bias_v, folder, tran=False, own_core=True, pairs=wiring(core_v),
                          bias_path=bias_path, source=SOURCE, poles=False)
        peaks = {}
        for tag, fig in (("", r["fig"]), ("_route", r["fig_route"])):
            f, h = acfit.read_record(folder / f"h{tag}.dat")
            peaks[tag] = acfit.peak_above(f, h, fig["fu_hz"])
    except (ca.StudyError, cob.StudyError, acfit.AcFitError, parasitics.ParasiticsError, spice.SimError) as exc:
        raise StudyError(f"{form.name} {corner}: {exc}") from None
    return {"form": form.name, "corner": corner, "fu_hz": r["fig"]["fu_hz"], "dev": r["fig"]["dev_db"],
            "dev_route": r["fig_route"]["dev_db"], "peak": peaks[""][0], "peak_route": peaks["_route"][0],
            "loops": r["loops"], "loops_route": r["loops_route"], "idd": r["op"]["idd"]}


def run_all(forms, corners, jobs: int) -> dict:
    core, bias = cells.load(), cells.load(cells.DESIGN, "bias")
    work = [(f, c) for f in forms for c in corners]
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        out = list(pool.map(lambda fc: run_one(fc[0], fc[1], core, bias), work))
    return {f.name: [r for r in out if r["form"] == f.name] for f in forms}


# -- judging ----------------------------------------------------------------------------------------
def summary(rows: list[dict], window: tuple[float, float]) -> dict:
    """A form's worst figures over its rows, and whether it meets every target (the core AC study's loop
    margins, douprim.studies.core_ac.loop_items and least_margins)."""
    if not rows:
        raise StudyError("a form with no corner run")
    for r in rows:
        for what in ("fu_hz", "dev", "dev_route", "peak", "peak_route"):
            finite(f"{r.get('form', '')} {r['corner']} {what}", r[what], StudyError)
    try:
        pm, gm = ca.least_margins(ca.loop_items(rows))
    except ca.StudyError as exc:
        raise StudyError(str(exc)) from None
    dev = max(rows, key=lambda r: max(abs(r["dev"]), abs(r["dev_route"])))
    peak = max(rows, key=lambda r: max(r["peak"], r["peak_route"]))
    room = min(ca.room(r["fu_hz"], window) for r in rows)
    worst_dev = max(abs(dev["dev"]), abs(dev["dev_route"]))
    worst_peak = max(peak["peak"], peak["peak_route"])
    ok = {"pm": pm[3]["pm_deg"] >= PM_MIN_DEG, "gm": ca.gm_value(gm[3]) >= GM_MIN_DB, "dev": worst_dev <= MAG_AIM_DB,
          "peak": worst_peak <= PEAK_MAX_DB, "room": room >= ROOM_MIN}
    return {"pm": pm, "gm": gm, "dev": (dev["corner"], worst_dev), "peak": (peak["corner"], worst_peak),
            "room": room, "ok": ok, "met": all(ok.values())}


def choose(forms, summaries: dict, supply: dict, areas: dict) -> str | None:
    """The form that meets every target with the least added supply current, then the least area (on a
    tie, the first listed); None when no form meets them."""
    good = [f.name for f in forms if summaries[f.name]["met"]]
    if not good:
        return None
    return min(good, key=lambda n: (round(supply[n], 9), areas[n]))


def data_text(form: Form, data) -> str:
    """data/follower_comp.toml: the chosen form, which the sizer builds into the core."""
    lines = [f"# generated by douprim.studies.follower_comp ({COMMAND}); do not edit",
             "# the follower loops' compensation chosen by the study (docs/follower-comp.md); the sizer",
             "# (douprim.sizer.data.read_compensation) builds it into the core; sizes in um, currents in uA",
             f'name = "{form.name}"']
    for f in fields(Form):
        if f.name in ("name", "what"):
            continue
        x = getattr(form, f.name)
        if x is None:
            continue
        lines.append(f"{f.name} = {list(x) if isinstance(x, tuple) else x}")
    if form.cc is not None:
        lines.append(f"# Miller MiM {mim_pf(data, form.cc):.3f} pF at tt by the kit run")
    return "\n".join(lines) + "\n"


# -- the document -----------------------------------------------------------------------------------
def _loop(x) -> str:
    c, k, t, m = x
    return f"{m['pm_deg']:.1f} ({k}, {t}, {c})"


def _gm(x) -> str:
    c, k, t, m = x
    if math.isinf(m["gm_db"]):
        return f"over {m['gm_floor_db']:.0f}"
    return f"{m['gm_db']:.1f} ({k}, {t}, {c})"


def doc(forms, results: dict, summaries: dict, supply: dict, areas: dict, chosen: str | None, data,
        corners: list[str], seconds: float) -> str:
    L = [f"<!-- generated by douprim.studies.follower_comp ({COMMAND}); do not edit -->",
         "# The core's follower loops: compensation forms compared",
         "",
         f"Run: `{COMMAND}`, corners {', '.join(corners)}, {seconds:.0f} s. Each form is a copy of the core "
         "(the design's compensation parts taken out, the form's put in) on a copy of the bias cell at the "
         "form's currents, in the core AC study's bench (benches/core_ac.sp.j2, douprim.studies.core_ac.run_corner): "
         "two cores on the bias cell, every pair of nets' wiring from the drawn core's extraction "
         "(data/core_parasitics.csv) inside each core, the follower loops broken at the PMOS gates, with no added "
         "capacitance and with +200 fF on isnk1, isnk2, ib1a and ib1b. A form without the nulling resistors "
         "takes the wiring of their nodes onto the gate nodes.",
         "",
         "## 1. Targets",
         "",
         "Each form is judged at every corner run on both loops, with and without the +200 fF, by these targets:",
         "",
         "| target | bound |",
         "|---|---|",
         f"| phase margin (loop break) | at least {PM_MIN_DEG:g} deg (the project aims at {PM_AIM_DEG:g}) |",
         f"| gain margin (loop break) | at least {GM_MIN_DB:g} dB |",
         f"| H's largest deviation from the ideal line, 10 kHz-2 MHz | within {MAG_AIM_DB:g} dB |",
         f"| H's largest rise over the line, 2-10 MHz | at most {PEAK_MAX_DB:g} dB |",
         f"| f_u's room to each end of row fu's window | at least {ROOM_MIN:.0%} |",
         "",
         "## 2. Forms",
         "",
         "The added area is the parts' drawn area in one core. The added supply current is the bench's I(vdd) "
         "at tt over the form `none`'s, both cores and the bias cell together.",
         "",
         "| form | what | Miller MiM, pF | area, um2 | supply, uA | least PM, deg | least GM, dB | largest deviation, dB | "
         "largest peak, dB | f_u room | met |",
         "|---|---|---:|---:|---:|---|---|---:|---:|---:|---|"]
    for f in forms:
        s = summaries[f.name]
        miss = ", ".join(k for k, ok in s["ok"].items() if not ok)
        cc = f"{mim_pf(data, f.cc):.2f}" if f.cc is not None else ""
        L.append(f"| {f.name} | {f.what} | {cc} | {areas[f.name]:.0f} | {supply[f.name] * 1e6:+.2f} | {_loop(s['pm'])} | "
                 f"{_gm(s['gm'])} | {s['dev'][1]:.2f} ({s['dev'][0]}) | {s['peak'][1]:+.2f} ({s['peak'][0]}) | "
                 f"{s['room'] * 100:+.1f}% | {'yes' if s['met'] else 'no: ' + miss} |")
    L += ["", "## 3. The chosen form", ""]
    if chosen is None:
        L += ["No form meets every target; the design keeps its compensation, and the follower loops stay a "
              "row of the pending list.", ""]
        return "\n".join(L)
    f = next(x for x in forms if x.name == chosen)
    met = [x.name for x in forms if summaries[x.name]["met"]]
    L += [f"Chosen: `{chosen}` ({f.what}). Of the forms that meet every target ({', '.join(met)}) it adds the "
          "least supply current, then the least area. data/follower_comp.toml holds it; the sizer builds it "
          "into the core.",
          "",
          "Its figures at every corner run (PM and GM of the M1-side and M2-side loops; fc the M1 side's "
          "crossover):",
          "",
          "| corner | f_u, kHz | deviation, dB | +200 fF | peak 2-10 MHz, dB | +200 fF | M1 side PM, deg | GM, dB | "
          "fc, MHz | +200 fF PM | M2 side PM | GM, dB | +200 fF PM |",
          "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]

    def g(m):
        return "inf" if math.isinf(m["gm_db"]) else f"{m['gm_db']:.1f}"
    for r in results[chosen]:
        a, b = r["loops"], r["loops_route"]
        L.append(f"| {r['corner']} | {r['fu_hz'] / 1e3:.2f} | {r['dev']:+.2f} | {r['dev_route']:+.2f} | "
                 f"{r['peak']:+.2f} | {r['peak_route']:+.2f} | {a['m1side']['pm_deg']:.1f} | {g(a['m1side'])} | "
                 f"{a['m1side']['fc_hz'] / 1e6:.3g} | {b['m1side']['pm_deg']:.1f} | {a['m2side']['pm_deg']:.1f} | "
                 f"{g(a['m2side'])} | {b['m2side']['pm_deg']:.1f} |")
    L.append("")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--only", default="", help="comma-separated corners (nothing is written)")
    ap.add_argument("--jobs", type=int, default=8)
    args = ap.parse_args(argv)
    names = args.only.split(",") if args.only else list(spice.corners())
    unknown = [n for n in names if n not in spice.corners()]
    if unknown:
        print(f"douprim.studies.follower_comp: unknown corners {unknown}", file=sys.stderr)
        return 1
    t0 = time.time()
    try:
        data = load(kcal_csv=None)
        from douprim.sizer.data import window
        win = window(data.spec)
        results = run_all(FORMS, names, args.jobs)
        summaries = {f.name: summary(results[f.name], win) for f in FORMS}
        tt = "tt" if "tt" in names else names[0]
        base = next(r for r in results["none"] if r["corner"] == tt)["idd"]
        supply = {f.name: next(r for r in results[f.name] if r["corner"] == tt)["idd"] - base for f in FORMS}
        areas = {f.name: area_um2(f) for f in FORMS}
        chosen = choose(FORMS, summaries, supply, areas)
    except (StudyError, SizerError, cells.DesignError, parasitics.ParasiticsError, spice.SimError) as exc:
        print(f"douprim.studies.follower_comp: {exc}", file=sys.stderr)
        return 1
    text = doc(FORMS, results, summaries, supply, areas, chosen, data, names, time.time() - t0)
    if not args.only and chosen is not None:
        DATA.write_text(data_text(next(f for f in FORMS if f.name == chosen), data))
        print(f"wrote {DATA}")
    verdicts = {"a form meets every target": (chosen is not None, chosen or "none")}
    return finish("douprim.studies.follower_comp", text, None if args.only else DOC, verdicts)


if __name__ == "__main__":
    sys.exit(main())
