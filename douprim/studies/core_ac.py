# ---------------------------------------------------------------------------
# core_ac.py      the two cores on the bias cell in AC
# ---------------------------------------------------------------------------
"""The two cores on the bias cell in small-signal AC at every corner (benches/core_ac.sp.j2): H, the
poles by hand, and the follower loops broken (architecture, sections 2.3, 2.4 'Bandwidth' and 6; design
review D1, D2, D5 and D6).

    python3 -m douprim.studies.core_ac            # all seven corners; writes docs/core-ac.md
    python3 -m douprim.studies.core_ac --only tt  # the tt point (what CI runs), no doc

The bench is that of the core-on-bias study (cci_bias feeds both cores; the outputs held at the
subtractor's level; a clamped servo at each input holds each output at half of icm's current) with
the input as one floating AC source from inb to ina (architecture 2.2) and H = M (iA - iB) / iin.
Figures of H come from douprim.measure.acfit (the block's ac bench will use it as its post script):
f_u at the unity crossing, the largest deviation from the ideal line through the unity point over
10 kHz-2 MHz, the phase at f_u and the low-frequency pole. A second sweep with the servos' integrators
at 1e12 F shows that they do not act above 1 kHz. The follower loops are broken by Middlebrook's
double injection (douprim.measure.loopgain) at the PMOS gates (ib1b: the loop at M1's source, isnk1;
ib1a: the loop at M2's source, isnk2), with no routing capacitance and with ROUTE_F on isnk1, isnk2,
ib1a and ib1b of both cores. The poles by hand are douprim.studies.core_poles. Each core carries every
pair of its nets' wiring from the drawn core's extraction (douprim.studies.parasitics). The M1-side loop
is also judged closed (run_closed: the impedance at isnk1 and a step into it, douprim.measure.closedloop)
at tt and at its corner of least margin. Beside each corner's AC
f_u stands the transient f_u of the core-on-bias study's bench (douprim.studies.core_on_bias), run
here on the same netlists.

Every run's operating point is checked against the running state (check_op: every node within the
rails, the supply current within OP_BAND of the sizer's budget of the cores' branches) and a false
state fails the run (design review D6). Run folders: build/bench/core_ac/<corner>/.
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from douprim import ROOT, biasbench, cells, spice
from douprim.measure import acfit, closedloop, finite, loopgain, opcheck
from douprim.sizer.bias import bias_laws, read_bias
from douprim.sizer.core import fu_terms, load_pole, mim_f, r_degen
from douprim.sizer.core_search import build, read_choice
from douprim.sizer.data import KCAL_CSV, SizerError, load, window
from douprim.studies import core_on_bias as cob
from douprim.studies import core_poles as cp
from douprim.studies import core_kcal as kcal
from douprim.studies import finish, parasitics

RUNS = ROOT / "build" / "bench" / "core_ac"
DOC = ROOT / "docs" / "core-ac.md"
KCAL = KCAL_CSV
COMMAND = "python3 -m douprim.studies.core_ac"
PPD, FSTART, FSTOP = 20, 100, 10e6          # the issue's sweep: 100 Hz-10 MHz, 20 points a decade
LOOP_FSTOP = 1e9                            # the loop breaks' sweep runs on to 1 GHz: their crossovers lie
                                            # above H's 10 MHz
ROUTE_F = 200e-15                           # routing capacitance on each follower net (design review D5)
ROUTED = ("isnk1", "isnk2", "ib1a", "ib1b")
SERVO_HZ = 1e3                              # the servos must not act above this
SERVO_DB, SERVO_DEG = 1e-3, 1e-2            # ... by more than this on |H| and arg H
OP_BAND = (0.5, 2.0)                        # I(vdd) over the sizer's budget of the cores' branches
RAIL_V = 0.05                               # a node this far outside the rails is not physical
POLE_REF_HZ = 30e3      # the AC poles' -3 dB points are taken from this frequency: above the damping pole, where
                        # the pair's inputs no longer swing together by several times their difference
HAND_AGREE = 0.30                           # the issue's agreement of a hand pole with the AC
MAG_LIMIT_DB, MAG_AIM_DB = 1.0, 0.5          # row mag_dev's limit; the issue's aim
ROOM_AIM = 0.03                              # f_u's room to each end of row fu's window the issue aims at
PM_AIM_DEG = 45.0                           # the follower loops' phase margin the study asks for
GM_AIM_DB = 10.0                            # ... and gain margin
PEAK_MAX_DB = 1.0                           # H's largest rise over the ideal line from 2 to 10 MHz
MAG_CORE_DB = 0.7                           # the core's share of row mag_dev (the subtractor keeps 0.3 dB)
STEP_NA, STEP_US = 10.0, 1.0                # the closed-loop step into isnk1 and its time
TSTEP_NS, TSTOP_US = 0.5, 4.0               # its transient's fixed step and end
Z_REF_BAND = (0.3e6, 3e6)                   # the impedance's inductive asymptote is taken in this band, where its
                                            # slope is nearest +20 dB/decade
CLOSED_TOL_DEG = 10.0                       # a closed-loop method's implied phase margin against the loop break
SENSE_SOURCE = "design/integrator.toml (douprim.studies.core_kcal's copy of cci_core with M2 one unit shorter)"
LB_SOURCE = "design/integrator.toml (douprim.studies.core_ac's loop-break variant of cci_core, in a run folder)"
PAIR = ("M7", "M8")                         # the degenerated pair, its sources on R1a/R1b to tc
# the loops: name -> (node the PMOS gates sit on, follower, PMOS, the follower's source, input branch)
LOOPS = {"m1side": ("ib1b", "M4", "M6", "isnk1", "M1"), "m2side": ("ib1a", "M3", "M5", "isnk2", "M2")}


class StudyError(RuntimeError):
    """A run that failed, a false operating point, or a figure that could not be made."""


# -- the bench ----------------------------------------------------------------------------------
def loop_break_core(core) -> cells.Cell:
    """cci_core_lb: the core as the design file builds it, with the gates of the loops' PMOS members on
    ports of their own (ib1a_g, ib1b_g), so that the bench can put a probe between each and its node;
    netlisted by the cells' own generator. Fails unless each such member has its gate on its node."""
    moved = {pmos: node for node, _f, pmos, _s, _b in LOOPS.values()}
    found = set()
    instances = []
    for inst in core.instances:
        members = []
        for name, nets in inst.members:
            if name in moved:
                if nets[1] != moved[name]:
                    raise StudyError(f"{name}'s gate is {nets[1]}, not {moved[name]}")
                nets = (nets[0], f"{moved[name]}_g", *nets[2:])
                found.add(name)
            members.append((name, nets))
        instances.append(cells.Instance(inst.primitive, members))
    if found != set(moved):
        raise StudyError(f"the core has no member {sorted(set(moved) - found)}")
    return cells.Cell("cci_core_lb", list(core.ports) + [f"{n}_g" for n in ("ib1a", "ib1b")], instances, core.sizes)


def probe_names(side: str = "a") -> dict:
    """loop -> (n_drv, n_load) of its probe in core A."""
    return {k: (f"{v[0]}_{side}", f"{v[0]}_g{side}") for k, v in LOOPS.items()}


def bench_units(core, bias) -> list[dict]:
    """Every MOS unit of core A (with the probed gates on their load nets) and of the bias cell."""
    pm = dict(cob.port_names("a"), ib1a_g="ib1a_ga", ib1b_g="ib1b_ga")
    a = cp.unit_terminals(core, "xa.", pm)
    for u in a:
        for node, _f, pmos, _s, _b in LOOPS.values():
            if u["member"] == pmos:
                u["g"] = f"{node}_ga"
    return a + cp.unit_terminals(bias, "xbias.")


def loop_nets() -> set:
    nets = {"ina", "xa.d8", "vca"}
    for node, _f, _p, src, _b in LOOPS.values():
        nets |= {f"{node}_a", f"{node}_ga", f"{src}_a"}
    return nets


def false_start(bias, volts: float = -1.26e4) -> str:
    """Start values of the false state of design review D6 (the bias cell's xhigh_po string nodes at
    -12.6 kV), in place of the bench's own: the case that starts from a false state."""
    nets = sorted(node for node, _a, _b, _f in biasbench.string_nodes(bias))
    if not nets:
        raise StudyError("the bias cell has no string inner node to start from a false state")
    return " ".join(f"v(xbias.{n})={volts:g}" for n in nets)


def bench_cores(core, folder: Path, source: str = cob.CORE_SOURCE, pairs: dict | None = None) -> tuple[Path, Path]:
    """Core B's and core A's (the loop-break variant's) bench copies with the extracted wiring
    (douprim.studies.parasitics.wired) in the run folder: (core, loop-break core)."""
    pairs = parasitics.read() if pairs is None else pairs
    path = cob.core_copy(core, folder, source, pairs)
    lb = folder / "cci_core_lb.spice"
    try:
        lb.write_text(parasitics.wired(loop_break_core(core), LB_SOURCE, pairs))
    except parasitics.ParasiticsError as exc:
        raise StudyError(str(exc)) from None
    return path, lb


def deck(corner: str, core, bias, core_lb: Path, units: list[dict], start: str | None = None,
         analyses: bool = True, core_path: Path | None = None, bias_path: Path | None = None,
         pairs: dict | None = None, closed: bool = False) -> str:
    """The bench's deck; start: start values in place of the bench's .nodeset (a note in the deck says
    so); analyses False: the operating point only; core_path: core B's netlist (default the cell's)."""
    s = core.sizes
    sweep = f"dec {PPD} {FSTART:g} {LOOP_FSTOP:g}"
    probes = "".join(loopgain.probe_lines(k, *probe_names()[k]) for k in LOOPS)
    bare = "".join(loopgain.control_lines(k, f"lb_{k}_v.dat", f"lb_{k}_i.dat", sweep, *probe_names()[k])
                   for k in LOOPS)
    route = "".join(loopgain.control_lines(k, f"lb_{k}_route_v.dat", f"lb_{k}_route_i.dat", sweep,
                                           *probe_names()[k]) for k in LOOPS)
    touch = {(u["path"].split(".")[1], u["member"]) for u in units if {u["d"], u["g"], u["s"]} & loop_nets()}
    wanted = [u for u in units if (u["path"].split(".")[1], u["member"]) in touch]    # whole members
    nodes = cob.bench_nodes(core, bias)
    ac_nodes = ["v(ina)", "v(isnk1_a)", "v(xa.d8)", "v(vca)"]
    return spice.bench_template("core_ac.sp.j2").render(
        corner=corner, header=spice.header(spice.corner(corner)),
        core=str(core_path or ROOT / "cells" / "cci_core.spice"), core_lb=str(core_lb),
        bias=str(bias_path or ROOT / "cells" / "cci_bias.spice"), vout=s["vout_v"], vicm=cob.VICM,
        croute=f"{ROUTE_F:g}", wiring=cob.wiring_note(parasitics.read() if pairs is None else pairs), routed=[f"{n}_{x}" for x in "ab" for n in ROUTED], probes=probes,
        nodeset=start if start is not None else cob.nodeset(core, bias, spice.base(corner)),
        start_note="; here the false state's of design review D6, not the bench's" if start is not None else "",
        analyses=analyses, nodes=[f"v({n})" for n in nodes],
        prints=cp.wanted(wanted), ppd=PPD, fstart=f"{FSTART:g}", fstop=f"{FSTOP:g}", m_sub=s["m_sub"],
        ac_nodes=ac_nodes, pole_fstop=f"{LOOP_FSTOP:g}", loops_bare=bare, loops_route=route, closed=closed,
        step_na=f"{STEP_NA:g}", step_us=STEP_US, tstep_ns=f"{TSTEP_NS:g}", tstop_us=f"{TSTOP_US:g}")


# -- the operating point ---------------------------------------------------------------------------
def budget(corner: str) -> float:
    """The sizer's supply budget of the cores' branches at a corner, in A: for each core its tail, its
    two sinks' currents less the output current that the output source gives (I0 at the flat law)."""
    data = load(kcal_csv=None)
    d = build(data, read_choice())
    law = bias_laws(data, spice.base(corner), read_bias())
    return 2 * (d.itail * law["tail"] + (2 * d.isnk - d.i0) * law["flat"])


def check_op(vals: dict, names: list[str], vdd: float, ref: float, where: str) -> dict:
    """douprim.measure.opcheck.running_state with the study's band and slack, its failures as StudyError."""
    try:
        return opcheck.running_state(vals, names, vdd, ref, OP_BAND, RAIL_V)
    except opcheck.OpError as exc:
        raise StudyError(f"{where}: {exc}") from None


def op_state(corner: str, folder: Path, start: str | None = None, core=None, bias=None) -> dict:
    """The bench's operating point alone (no AC), from its own start values or from `start`, checked
    against the running state (check_op); the node voltages under 'v'."""
    core = core or cells.load()
    bias = bias or cells.load(cells.DESIGN, "bias")
    folder.mkdir(parents=True, exist_ok=True)
    core_path, lb = bench_cores(core, folder)
    names = cob.bench_nodes(core, bias)
    try:
        vals = spice.run(deck(corner, core, bias, lb, bench_units(core, bias), start, analyses=False,
                              core_path=core_path), folder,
                         [f"v({n})" for n in names] + ["i(vdd)"])
    except spice.SimError as exc:
        raise StudyError(f"{corner}: {exc}") from None
    op = check_op(vals, names, spice.corner(corner)["vdd"], budget(corner), corner)
    return dict(op, v={n: vals[f"v({n})"] for n in names})


# -- one corner ------------------------------------------------------------------------------------
def minus3db(f, x, ref_hz: float = 1e3) -> float:
    """The frequency at which |x| first falls to 1/sqrt(2) of its value at the point nearest ref_hz: the
    unity crossing (douprim.measure.acfit.unity, log-log interpolation) of x scaled to sqrt(2) there;
    fails when it never falls so far."""
    f, x = np.asarray(f, dtype=float), np.asarray(x, dtype=complex)
    k0 = int(np.argmin(np.abs(np.log(f / ref_hz))))
    try:
        return acfit.unity(f[k0:], x[k0:] * math.sqrt(2) / abs(x[k0]))[0]
    except acfit.AcFitError as exc:
        raise StudyError(f"|x| never falls 3 dB below its value at {f[k0]:.4g} Hz ({exc})") from None


def servo_effect(f, h, h_frozen) -> dict:
    """Largest |H| and arg H difference, live servo against frozen, above SERVO_HZ."""
    sel = f >= SERVO_HZ
    r = h[sel] / h_frozen[sel]
    return {"db": float(np.max(np.abs(20 * np.log10(np.abs(r))))),
            "deg": float(np.max(np.abs(np.degrees(np.angle(r)))))}


def loop_figures(folder: Path, tag: str = "") -> tuple[dict, np.ndarray]:
    """loop -> its margins from the probe's two runs; and the loops' frequency grid."""
    out = {}
    for k in LOOPS:
        f, rv, ri = loopgain.read_runs(folder / f"lb_{k}{tag}_v.dat", folder / f"lb_{k}{tag}_i.dat",
                                       [f"v({probe_names()[k][1]})", f"v({probe_names()[k][0]})", f"i(vlb_{k})"])
        out[k] = loopgain.margins(f, loopgain.loop_gain(f, rv, ri))
    return out, f


def degeneration_side(corner: str) -> float:
    """Each side's degeneration at a corner (half of R1a + R1b: the sizer's kit run of the string's units,
    the card's TC restored), ohm."""
    data = load(kcal_csv=None)
    return r_degen(data, corner, build(data, read_choice()), True) / 2


def pair_well(core) -> str:
    """The pair's well: the degeneration string's midpoint (tc of a common tail, tm of a split one)."""
    wells = {nets[3] for inst in core.instances for name, nets in inst.members if name in PAIR}
    if len(wells) != 1:
        raise StudyError(f"the pair's members are not on one well ({sorted(wells)})")
    return wells.pop()


COMP_PARTS = {"m1side": ("CC1", "RZ1", "CS1"), "m2side": ("CC2", "RZ2", "CS2")}


def compensation(core, corner: str) -> dict:
    """loop -> (miller, c1_extra) of the core's compensation parts at a corner: the Miller MiM's C by the kit
    run's area and perimeter coefficients with its nulling xhigh_po's nominal body resistance (the
    primitive's sheet; heads and TC left out), or None; a MiM from the gate node to vdd as node 1's extra C."""
    data = load(kcal_csv=None)
    prims = {n: i.primitive for i in core.instances for n in i.names}

    def c_of(m):
        return mim_f(data, spice.base(corner), m.w, m.l, m.multiplier)
    out = {}
    for loop, (cc, rz, cs) in COMP_PARTS.items():
        miller = (c_of(prims[cc]), prims[rz].nominal_ohm() if rz in prims else 0.0) if cc in prims else None
        out[loop] = (miller, c_of(prims[cs]) if cs in prims else 0.0)
    return out


ZNODE = {"m1side": "z1", "m2side": "z2"}     # the nulling resistor's node of each loop


def hand(vals: dict, units: list[dict], f, well: str = "tc", r_side: float | None = None,
         comp: dict | None = None, pairs: dict | None = None) -> dict:
    """The poles by hand (douprim.studies.core_poles); comp: the loops' compensation (compensation());
    pairs: the core's wiring (data/core_parasitics.csv), each net's whole wiring counted to ground on its
    node, but for the coupling of a Miller MiM's own plates (its node to the source node), counted in Cc."""
    pairs = pairs or {}
    tot = parasitics.totals(pairs)
    a = [u for u in units if u["path"].startswith("m.xa.")]
    boot = cp.bootstrap(vals, a, PAIR, f"xa.{well}", r_side)
    d8 = cp.d8_pole(vals, a, "xa.d8", tot.get("d8", 0.0))
    inn = cp.in_pole(vals, a, "ina", boot=boot, extra=tot.get("in", 0.0))
    loops = {}
    for tag, route in (("", 0.0), ("_route", ROUTE_F)):
        for k, (node, fol, pmos, src, branch) in LOOPS.items():
            miller, c1_extra = (comp or {}).get(k, (None, 0.0))
            plates = pairs.get(tuple(sorted((ZNODE[k], src))), 0.0) if miller is not None else 0.0
            if miller is not None:
                miller = (miller[0] + plates, miller[1])
            loops[k + tag] = cp.follower_loop(vals, units, f, fol, pmos, {f"{node}_a", f"{node}_ga"}, f"{src}_a",
                                              branch, "ina", route, boot, miller, c1_extra + tot.get(node, 0.0),
                                              tot.get(src, 0.0) - plates)
    return {"d8": d8, "in": inn, "loops": loops, "boot": boot}


def run_corner(corner: str, core=None, bias=None, folder: Path | None = None, tran: bool = True,
               own_core: bool = False, pairs: dict | None = None, bias_path: Path | None = None,
               source: str | None = None, poles: bool = True) -> dict:
    """One corner (poles False: no hand poles and no AC poles); own_core: `core` is a copy other than the cell's (the sense run, a study's form), source
    naming it in its netlist's header; pairs: the wiring (default the committed table); bias_path: the bias
    cell's netlist when `bias` is a copy."""
    core = core or cells.load()
    bias = bias or cells.load(cells.DESIGN, "bias")
    folder = folder or RUNS / corner
    folder.mkdir(parents=True, exist_ok=True)
    core_path, lb = bench_cores(core, folder, source or (SENSE_SOURCE if own_core else cob.CORE_SOURCE), pairs)
    units = bench_units(core, bias)
    names = cob.bench_nodes(core, bias)
    want = [f"v({n})" for n in names] + ["i(vouta)", "i(voutb)", "i(vicm)", "i(vdd)"]
    try:
        vals = spice.run(deck(corner, core, bias, lb, units, core_path=core_path, bias_path=bias_path, pairs=pairs),
                         folder, want)
    except spice.SimError as exc:
        raise StudyError(f"{corner}: {exc}") from None
    op = check_op(vals, names, spice.corner(corner)["vdd"], budget(corner), corner)
    try:
        f, h = acfit.read_record(folder / "h.dat")
        _, hf = acfit.read_record(folder / "h_frozen.dat")
        _, hr = acfit.read_record(folder / "h_route.dat")
        fp, vin = acfit.read_record(folder / "poles.dat", "v(ina)")
        vs1 = acfit.read_record(folder / "poles.dat", "v(isnk1_a)")[1]
        vd8 = acfit.read_record(folder / "poles.dat", "v(xa.d8)")[1]
        fig, fig_route = acfit.fit(f, h), acfit.fit(f, hr)
        fig["peak_db"], fig["peak_hz"] = acfit.peak_above(f, h, fig["fu_hz"])
        fig_route["peak_db"], fig_route["peak_hz"] = acfit.peak_above(f, hr, fig_route["fu_hz"])
        f1_own = acfit.lf_pole(f, hf)
        (loops, f_loop), (loops_route, _) = loop_figures(folder), loop_figures(folder, "_route")
        byhand = (hand(vals, units, f_loop, pair_well(core), degeneration_side(spice.base(corner)),
                       compensation(core, corner), parasitics.read() if pairs is None else pairs) if poles else None)
    except (acfit.AcFitError, loopgain.LoopGainError, cp.PoleError) as exc:
        raise StudyError(f"{corner}: {exc}") from None
    vds1 = vin - vs1
    ac_poles = ({"d8": minus3db(fp, vd8 / vds1, POLE_REF_HZ), "in": minus3db(fp, vds1, POLE_REF_HZ)} if poles
                else None)
    res = {"corner": corner, "m_sub": core.sizes["m_sub"], "op": op, "fig": fig, "fig_route": fig_route, "f1_own": f1_own,
           "servo": servo_effect(f, h, hf), "loops": loops, "loops_route": loops_route, "hand": byhand,
           "ac_poles": ac_poles, "iout_a": -vals["i(vouta)"], "iout_b": -vals["i(voutb)"]}
    if tran:
        t = cob.run_corner(corner, True, core, bias, folder / "tran")
        res["fu_tran"] = core.sizes["m_sub"] * (t["k_a"] + t["k_b"]) / (2 * math.pi)
    return res


def z_reference(f, z, band: tuple[float, float] = Z_REF_BAND) -> float:
    """The point of the record in band where |z| rises at the slope nearest +20 dB/decade (the inductive
    part of the closed-loop impedance, between the loop's low pole and its crossover)."""
    f, z = np.asarray(f, dtype=float), np.asarray(z, dtype=complex)
    inside = np.nonzero((f >= band[0]) & (f <= band[1]))[0]
    inside = inside[(inside > 0) & (inside < len(f) - 1)]
    if not len(inside):
        raise StudyError(f"the impedance record has no inner point in {band[0]:g}-{band[1]:g} Hz")
    lm, lf = 20 * np.log10(np.abs(z)), np.log10(f)
    slope = (lm[inside + 1] - lm[inside - 1]) / (lf[inside + 1] - lf[inside - 1])
    return float(f[inside[int(np.argmin(np.abs(slope - 20.0)))]])


def run_closed(corner: str, core=None, bias=None, folder: Path | None = None, pairs: dict | None = None,
               bias_path: Path | None = None, source: str | None = None) -> dict:
    """The M1-side loop of core A left closed (the deck's part 5 alone): the impedance at isnk1 and a
    STEP_NA step into it, their figures and implied phase margins (douprim.measure.closedloop)."""
    core = core or cells.load()
    bias = bias or cells.load(cells.DESIGN, "bias")
    folder = folder or RUNS / f"{corner}_closed"
    folder.mkdir(parents=True, exist_ok=True)
    core_path, lb = bench_cores(core, folder, source or cob.CORE_SOURCE, pairs)
    names = cob.bench_nodes(core, bias)
    try:
        vals = spice.run(deck(corner, core, bias, lb, bench_units(core, bias), analyses=False, core_path=core_path,
                              bias_path=bias_path, pairs=pairs, closed=True), folder,
                         [f"v({n})" for n in names] + ["i(vdd)"])
    except spice.SimError as exc:
        raise StudyError(f"{corner}: {exc}") from None
    check_op(vals, names, spice.corner(corner)["vdd"], budget(corner), corner)
    try:
        f, z = closedloop.read_record(folder / "zcl.dat", "frequency")
        t, x = closedloop.read_record(folder / "step.dat", "time")
        zf = closedloop.z_peaking(f, z, z_reference(f, z))
        sf = closedloop.step_figures(t, x, STEP_US * 1e-6)
    except closedloop.ClosedLoopError as exc:
        raise StudyError(f"{corner}: the closed loop: {exc}") from None
    return {"corner": corner, "z": zf, "step": sf, "pm_peaking": closedloop.implied_pm_peaking(zf["peaking_db"]),
            "pm_overshoot": closedloop.implied_pm_overshoot(sf["overshoot"])}


def sense_wiring(core, copy) -> dict:
    """The wiring of the sense copy: M2's inner nodes that the copy lacks taken onto its last one."""
    pairs = parasitics.read()
    have = parasitics.cell_nets(copy, SENSE_SOURCE)
    inner = sorted(n for n in have if n.startswith("M2_x"))
    gone = {n for ab in pairs for n in ab if n.startswith("M2_x") and n not in have}
    if gone and not inner:
        raise StudyError(f"the sense copy has no inner node of M2 to take {sorted(gone)} onto")
    try:
        return parasitics.for_copy(copy, SENSE_SOURCE, {n: inner[-1] for n in gone}, pairs)
    except parasitics.ParasiticsError as exc:
        raise StudyError(str(exc)) from None


def least_m1side(results: list[dict]) -> str:
    """The corner whose M1-side loop (no routing capacitance) has the least phase margin (the first on a tie)."""
    if not results:
        raise StudyError("no corner to pick the least margin from")
    return min(results, key=lambda r: r["loops"]["m1side"]["pm_deg"])["corner"]


def run_all(corners: list[str], jobs: int = 4, sense: bool = True,
            closed: bool = True) -> tuple[list[dict], dict | None, list[dict]]:
    """Every corner, (sense) the sense copy at tt without its transient, and (closed) the M1-side loop left
    closed at tt and at the corner of its least phase margin: (results, sense's result, closed results)."""
    core, bias = cells.load(), cells.load(cells.DESIGN, "bias")
    copy, factor = kcal.sense_core(core) if sense else (None, None)
    jobs_ = [lambda c=c: run_corner(c, core, bias) for c in corners]
    if sense:
        pairs = sense_wiring(core, copy)
        jobs_.append(lambda: dict(run_corner("tt", copy, bias, RUNS / "sense_tt", tran=False, own_core=True,
                                             pairs=pairs),
                                  factor=factor))
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        out = list(pool.map(lambda f: f(), jobs_))
        results, sensed = (out[:-1], out[-1]) if sense else (out, None)
        shut = []
        if closed:
            where = sorted({c for c in ("tt", least_m1side(results)) if c in corners})
            shut = list(pool.map(lambda c: run_closed(c, core, bias), where))
    return results, sensed, shut


# -- judging and the document -----------------------------------------------------------------------
def agree(hand_x: float, ac_x: float) -> bool:
    return abs(hand_x / ac_x - 1) <= HAND_AGREE


def room(fu: float, window: tuple[float, float]) -> float:
    """f_u's room to the nearer end of the window, as a fraction of that end."""
    lo, hi = window
    return min(fu / lo - 1, 1 - fu / hi)


def loop_items(results: list[dict]) -> list[tuple[str, str, str, dict]]:
    """(corner, loop, 'bare' | '+200 fF', margins) of both loops of every result, each margin checked: a
    phase margin, and a gain margin or, where the phase never reached -180 deg, its floor, must be numbers
    (StudyError otherwise); fails on no loop."""
    items = [(r["corner"], k, tag, m) for r in results
             for tag, ls in (("bare", r["loops"]), ("+200 fF", r["loops_route"])) for k, m in ls.items()]
    if not items:
        raise StudyError("no loop to judge")
    for c, k, t, m in items:
        finite(f"{c} {k} {t} phase margin", m["pm_deg"], StudyError)
        if math.isinf(m["gm_db"]) and m["gm_db"] > 0:
            finite(f"{c} {k} {t} gain margin's floor", m["gm_floor_db"], StudyError)
        else:
            finite(f"{c} {k} {t} gain margin", m["gm_db"], StudyError)
    return items


def gm_value(m: dict) -> float:
    """A loop's gain margin, or its floor where the phase never reached -180 deg within the sweep (the margin
    is at least that)."""
    return m["gm_floor_db"] if math.isinf(m["gm_db"]) else m["gm_db"]


def least_margins(items) -> tuple[tuple, tuple]:
    """The loop items (loop_items) of the least phase margin and of the least gain margin (gm_value); the
    first on a tie."""
    return min(items, key=lambda x: x[3]["pm_deg"]), min(items, key=lambda x: gm_value(x[3]))


def loop_verdict(results: list[dict]) -> tuple[bool, str]:
    """Both loops' phase margin at least PM_AIM_DEG and gain margin at least GM_AIM_DB at every corner, with
    and without the routing capacitance."""
    items = loop_items(results)
    pm, gm = least_margins(items)

    def name(x):
        return x[1] + ("" if x[2] == "bare" else f" {x[2]}")
    bad = [f"{x[0]} {name(x)}" for x in items if x[3]["pm_deg"] < PM_AIM_DEG or gm_value(x[3]) < GM_AIM_DB]
    gm_text = (f"over {gm[3]['gm_floor_db']:.0f} dB (no phase crossover)" if math.isinf(gm[3]["gm_db"])
               else f"{gm[3]['gm_db']:.1f} dB ({name(gm)}, {gm[0]})")
    return not bad, (f"least PM {pm[3]['pm_deg']:.1f} deg ({name(pm)}, {pm[0]}), least GM {gm_text}; at least "
                     f"{PM_AIM_DEG:g} deg and {GM_AIM_DB:g} dB asked" + (f"; under: {', '.join(bad)}" if bad else ""))


def closed_verdict(results: list[dict], closed: list[dict]) -> tuple[bool, str]:
    """Each closed-loop run's implied phase margins (peaking, overshoot) against the loop break's M1-side
    margin at its corner, within CLOSED_TOL_DEG (a bound agrees when the margin is above it less the
    tolerance)."""
    if not closed:
        raise StudyError("no closed-loop run to judge")
    parts, ok = [], True
    for c in closed:
        r = next((x for x in results if x["corner"] == c["corner"]), None)
        if r is None:
            raise StudyError(f"no loop break at {c['corner']} for its closed-loop run")
        pm = r["loops"]["m1side"]["pm_deg"]
        for what in ("pm_peaking", "pm_overshoot"):
            good = closedloop.agree(pm, c[what], CLOSED_TOL_DEG)
            ok &= good
            x = c[what]
            parts.append(f"{c['corner']} {what[3:]} {'at least ' if x.at_least else ''}{x.value:.1f} deg against "
                         f"{pm:.1f}{'' if good else ' (off)'}")
    return ok, "; ".join(parts) + f"; within {CLOSED_TOL_DEG:g} deg asked"


def hand_loop_verdict(r: dict) -> tuple[bool, str]:
    """Each loop's crossover by hand (its two poles and the compensation) against the loop break's at one
    corner, without the routing capacitance, within HAND_AGREE."""
    parts, ok = [], True
    for k in LOOPS:
        h, a = r["hand"]["loops"][k]["fc_hz"], r["loops"][k]["fc_hz"]
        ok &= agree(h, a)
        parts.append(f"{k} {h / 1e6:.3g} MHz against {a / 1e6:.3g} MHz ({h / a:.2f})")
    return ok, f"{r['corner']}: " + "; ".join(parts) + f"; within {HAND_AGREE:.0%} asked"


def judge(results: list[dict], sense: dict | None = None, closed: list[dict] | None = None) -> dict:
    data = load(kcal_csv=None)
    lo, hi = window(data.spec)
    pred, _, d = cob.predictions()
    krows = kcal.rows(results, pred)
    worst = acfit.largest([dict(r["fig"], corner=r["corner"]) for r in results])
    worst_route = acfit.largest([dict(r["fig_route"], corner=r["corner"]) for r in results])
    outside = [r["corner"] for r in results if not lo <= r["fig"]["fu_hz"] <= hi]
    pm = [(r["corner"], k + tag, m) for r in results for tag, ls in (("", r["loops"]), ("_route", r["loops_route"]))
          for k, m in ls.items()]
    least = min(pm, key=lambda x: x[2]["pm_deg"])
    for r in results:
        for tag in ("fig", "fig_route"):
            for what in ("fu_hz", "dev_db", "peak_db"):
                finite(f"{r['corner']} {tag} {what}", r[tag][what], StudyError)
    least_room = min(((r["corner"], room(r["fig"]["fu_hz"], (lo, hi))) for r in results), key=lambda x: x[1])
    dev_core = max(((r["corner"], max(abs(r["fig"]["dev_db"]), abs(r["fig_route"]["dev_db"]))) for r in results),
                   key=lambda x: x[1])
    peak = max(((r["corner"], max(r["fig"]["peak_db"], r["fig_route"]["peak_db"])) for r in results),
               key=lambda x: x[1])
    hand_off = [(r["corner"], what) for r in results for what, ok in checks(r).items() if not ok]
    servo = max(r["servo"]["db"] for r in results)
    servo_deg = max(r["servo"]["deg"] for r in results)
    verdicts = {
        "servo_inactive": (servo <= SERVO_DB and servo_deg <= SERVO_DEG,
                           f"{servo:.2g} dB, {servo_deg:.2g} deg at most above {SERVO_HZ:g} Hz"),
        "hand_poles": (not hand_off, "; ".join(f"{c} {w}" for c, w in hand_off)),
        "mag_dev": (abs(worst["dev_db"]) <= MAG_LIMIT_DB and abs(worst_route["dev_db"]) <= MAG_LIMIT_DB,
                    f"largest {worst['dev_db']:+.2f} dB ({worst['corner']}), {worst_route['dev_db']:+.2f} dB with "
                    f"+{ROUTE_F * 1e15:.0f} fF ({worst_route['corner']}); at most {MAG_LIMIT_DB:g} dB"),
        "fu_window": (not outside, f"outside {lo / 1e3:g}-{hi / 1e3:g} kHz: {', '.join(outside) or 'none'}"),
        "fu_room": (least_room[1] >= ROOM_AIM, f"least room {least_room[1] * 100:+.1f}% ({least_room[0]}); at least "
                                               f"{ROOM_AIM:.0%} asked"),
        "mag_core": (dev_core[1] <= MAG_CORE_DB, f"largest {dev_core[1]:.2f} dB ({dev_core[0]}), with and without "
                                                 f"+{ROUTE_F * 1e15:.0f} fF; at most {MAG_CORE_DB:g} dB asked"),
        "peak_2_10mhz": (peak[1] <= PEAK_MAX_DB, f"largest rise over the line {peak[1]:+.2f} dB ({peak[0]}), with and "
                                                 f"without +{ROUTE_F * 1e15:.0f} fF; at most {PEAK_MAX_DB:g} dB"),
        "follower_loops": loop_verdict(results),
    }
    if closed:
        verdicts["closed_loop"] = closed_verdict(results, closed)
    if any(r["corner"] == "tt" for r in results):
        verdicts["hand_loops_tt"] = hand_loop_verdict(next(r for r in results if r["corner"] == "tt"))
        verdicts["fu_sizer_tt"] = kcal.sizer_verdict(krows)
        verdicts["pole_sizer_tt"] = pole_verdict(next(r for r in results if r["corner"] == "tt"), d)
    if sense is not None:
        tt = next((r for r in results if r["corner"] == "tt"), None)
        if tt is None:
            raise StudyError("the sense run needs the tt point")
        verdicts["fu_sense_m2"] = kcal.sense_verdict(tt["fig"]["fu_hz"], sense["fig"]["fu_hz"], sense["factor"])
    return {"rows": results, "window": (lo, hi), "worst": worst, "worst_route": worst_route,
            "outside": outside, "least_pm": least, "verdicts": verdicts, "hand_off": hand_off, "kcal": krows,
            "sense": sense, "basis": f"MiM {d.mim_units} x {d.mim_side:g} um, tail share {d.tail_veb:g}",
            "closed": closed or [], "wiring": parasitics.read()}


def pole_verdict(r: dict, d) -> tuple[bool, str]:
    """The sizer's load-mirror pole (douprim.sizer.core.load_pole, its bandwidth condition) against the AC's
    d8 pole at the same corner, within HAND_AGREE."""
    data = load(kcal_csv=None)
    law = bias_laws(data, r["corner"], read_bias())
    p = load_pole(data, r["corner"], d, fu_terms(data, r["corner"], d, True, law["tail"]))["pole_hz"]
    ac = r["ac_poles"]["d8"]
    return agree(p, ac), (f"{r['corner']}: sizer {p / 1e6:.2f} MHz against the AC's {ac / 1e6:.2f} MHz "
                          f"({p / ac:.2f}; within {HAND_AGREE:.0%} asked)")


def checks(r: dict) -> dict:
    """The hand poles against the AC, each within HAND_AGREE."""
    h, a = r["hand"], r["ac_poles"]
    out = {"d8 pole": agree(h["d8"]["p_hz"], a["d8"]), "in pole": agree(h["in"]["p_hz"], a["in"])}
    for k in LOOPS:
        out[f"{k} loop crossover"] = agree(h["loops"][k]["fc_hz"], r["loops"][k]["fc_hz"])
        out[f"{k} loop crossover +{ROUTE_F * 1e15:.0f} fF"] = agree(h["loops"][k + "_route"]["fc_hz"],
                                                                   r["loops_route"][k]["fc_hz"])
    return out


def doublet_db(p: float, f: float = 2e6) -> float:
    """The load mirror's doublet (pole p, zero 2p) alone at f, in dB."""
    return 20 * math.log10(abs((1 + 1j * f / (2 * p)) / (1 + 1j * f / p)))


def _pct(x: float, ref: float) -> str:
    return f"{(x / ref - 1) * 100:+.1f}%"


def _mhz(x: float) -> str:
    return f"{x / 1e6:.3g}"


def doc(j: dict, seconds: float, corners_run: list[str]) -> str:
    lo, hi = (x / 1e3 for x in j["window"])          # kHz
    rows = j["rows"]
    w, wr = j["worst"], j["worst_route"]
    c_least, k_least, m_least = j["least_pm"]
    L = [f"<!-- generated by douprim.studies.core_ac ({COMMAND}, make core-ac); do not edit -->",
         "# The two cores on the bias cell: small-signal AC",
         "",
         f"Run: `{COMMAND}` (bench benches/core_ac.sp.j2), corners {', '.join(corners_run)}, {seconds:.0f} s. "
         "Two cci_core fed by cci_bias, the card's xhigh_po TC restored; the netlists carry every MOS's drawn "
         "ad/as/pd/ps. Bench elements (named in the deck's header): each core's output held at the subtractor's "
         f"level, icm held at {cob.VICM:g} V, a servo at each input that holds the output at half of icm's current "
         "(clamped to +-5 uA), the input as one floating AC source from inb to ina (architecture 2.2), the "
         "routing capacitors, the loop-break probes and the closed-loop source at isnk1. Each core carries its "
         f"wiring from the drawn core's own extraction ({cob.wiring_note(j['wiring'])}; data/core_parasitics.csv, "
         "`make parasitics`): every pair of nets as one capacitor inside the core's copy in the run folder. "
         "Convergence aids: start values (.nodeset) of every inner net of both cores and of the bias cell, and "
         "the servo's clamp.",
         "",
         f"H = M (iA - iB) / iin with M = {rows[0]['m_sub']}, AC {FSTART:g} Hz-"
         f"{FSTOP / 1e6:g} MHz at {PPD} points a decade; its figures by douprim.measure.acfit: f_u at the unity "
         "crossing (row fu), the largest deviation from the ideal -20 dB/decade line through the unity point "
         "over 10 kHz-2 MHz (row mag_dev, limit 1 dB), the phase at f_u, and the low-frequency (damping) pole "
         "f1 of H ~ K/(s + 2 pi f1) fitted at 100 Hz-1 kHz (negative: a right-half-plane pole). The transient "
         "f_u is the core-on-bias study's figure (slopes of the integration transient) on the same netlists, "
         "run here.",
         "",
         "## Targets",
         "",
         "| target | met | figure |",
         "|---|---|---|"]
    L += [f"| {k} | {'yes' if ok else '**no**'} | {why} |" for k, (ok, why) in j["verdicts"].items()]
    L += ["",
          f"Targets of this study: f_u {ROOM_AIM:.0%} or more inside each end of the window; H within "
          f"{MAG_CORE_DB:g} dB of the ideal line to 2 MHz and no rise over it past {PEAK_MAX_DB:g} dB from 2 to 10 MHz, "
          f"with and without +{ROUTE_F * 1e15:.0f} fF on the follower nets; both follower loops at least "
          f"{PM_AIM_DEG:g} deg of phase margin and {GM_AIM_DB:g} dB of gain margin at every corner, with and without "
          "it; the closed-loop second opinion within "
          f"{CLOSED_TOL_DEG:g} deg of the loop break; the hand poles within {HAND_AGREE:.0%} of the AC.",
          "",
          "## Operating point",
         "",
         "Each corner's operating point is checked against the running state before any figure is taken: every "
         f"node within {RAIL_V * 1e3:.0f} mV of the rails, and I(vdd) within {OP_BAND[0]:g}-{OP_BAND[1]:g} of the "
         "sizer's budget of the cores' branches (per core its tail and two sinks less the output current; the "
         "bias cell's own current comes on top). A false state fails the run (design review D6); the tests hold "
         "the check to false and garbled operating points, and run the bench from D6's false state (the bias "
         "cell's string nodes started at -12.6 kV, ff_hot_rclow), which lands on the running state. Tried "
         "once while this bench was written, outside the tests: with no start values at all, with and without "
         "the servo's clamp, at ff_hot_rclow and ff_cold_rchigh, ngspice 45 also found the running state; with "
         "every net of the bias cell started at -12.6 kV (ff_hot_rclow) it stopped with an error, which fails a run. No "
         "false state was found on this bench.",
         "",
         "| corner | I(vdd), uA | running state, uA | lowest node, V | highest node, V | iout A, B, uA |",
         "|---|---:|---:|---:|---:|---:|"]
    for r in rows:
        o = r["op"]
        L.append(f"| {r['corner']} | {o['idd'] * 1e6:.2f} | {o['lo'] * 1e6:.2f}-{o['hi'] * 1e6:.2f} | "
                 f"{o['vmin']:.3f} | {o['vmax']:.3f} | {r['iout_a'] * 1e6:.3f}, {r['iout_b'] * 1e6:.3f} |")
    L += ["",
          "## H at every corner",
          "",
          f"| corner | f_u AC, kHz | room to {lo:g} / {hi:g} kHz | f_u transient, kHz | transient vs AC | phase at f_u, deg | "
          "largest deviation, dB | at, kHz | f1, Hz | with +200 fF: deviation, dB | at, kHz | peak 2-10 MHz, dB | at, MHz | "
          "with +200 fF: peak, dB | at, MHz |",
          "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        g, gr = r["fig"], r["fig_route"]
        fu = g["fu_hz"] / 1e3
        tr = r.get("fu_tran")
        L.append(f"| {r['corner']} | {fu:.2f} | {(fu / lo - 1) * 100:+.1f}% / {(1 - fu / hi) * 100:+.1f}% | "
                 f"{(format(tr / 1e3, '.2f') if tr else 'not run')} | {(_pct(tr, g['fu_hz']) if tr else '')} | "
                 f"{g['phase_deg']:.2f} | {g['dev_db']:+.2f} | {g['dev_hz'] / 1e3:.0f} | {r['f1_own']:.1f} | "
                 f"{gr['dev_db']:+.2f} | {gr['dev_hz'] / 1e3:.0f} | {g['peak_db']:+.2f} | {g['peak_hz'] / 1e6:.2f} | "
                 f"{gr['peak_db']:+.2f} | {gr['peak_hz'] / 1e6:.2f} |")
    fus = [r["fig"]["fu_hz"] / 1e3 for r in rows]
    L += ["",
          f"f_u by the AC crossing spans {min(fus):.2f}-{max(fus):.2f} kHz; "
          + (f"outside {lo:g}-{hi:g} kHz: {', '.join(j['outside'])}." if j["outside"] else
             f"every corner run is inside {lo:g}-{hi:g} kHz.")
          + f" The largest deviation is {w['dev_db']:+.2f} dB at {w['dev_hz'] / 1e3:.0f} kHz ({w['corner']}); with "
          f"+{ROUTE_F * 1e15:.0f} fF on isnk1, isnk2, ib1a and ib1b of both cores {wr['dev_db']:+.2f} dB at "
          f"{wr['dev_hz'] / 1e3:.0f} kHz ({wr['corner']}); row mag_dev allows 1 dB. The peak is H's largest rise over "
          "the same line from 2 to 10 MHz (douprim.measure.acfit.peak_above; negative where H stays under it). f1 is "
          "taken with the servos frozen (the core's own damping).",
          "",
          f"The servos: with their integrators at 1e12 F instead of 1 F (frozen), |H| moves by at most "
          f"{max(r['servo']['db'] for r in rows):.2g} dB and arg H by {max(r['servo']['deg'] for r in rows):.2g} deg "
          f"above {SERVO_HZ:g} Hz at any corner: they do not act on the AC above 1 kHz.",
          "",
          "## K calibration (data/k_calibration.csv)",
          "",
          "K_core = 2 pi f_u / 2M from the AC crossing, over the sizer's K_core at the bias cell's laws "
          "(its closed form, uncalibrated): the bias stage's input that centres f_u; a run of every corner rewrites "
          f"the file. Design: {j['basis']}. The transient's f_u (core on bias) is a second opinion; its settling "
          "error is its f_u over the AC's, less 1.",
          "",
          "| corner | K_core AC, /s | sizer, /s | AC / sizer | f_u sizer, kHz | settling error of the transient |",
          "|---|---:|---:|---:|---:|---:|"]
    for k, r in zip(j["kcal"], rows):
        tr = r.get("fu_tran")
        L.append(f"| {k['corner']} | {k['k_sim_per_s']:.5g} | {k['k_sizer_per_s']:.5g} | {k['ratio']:.3f} | "
                 f"{k['fu_sizer'] / 1e3:.2f} | {(_pct(tr, r['fig']['fu_hz']) if tr else 'not run')} |")
    if j.get("sense"):
        L += ["", f"The sense, at tt (a copy of the core with M2 one series unit shorter, in both cores): "
                  f"{j['verdicts']['fu_sense_m2'][1]}."]
    L += ["",
          "## Poles by hand",
          "",
          "From the operating point's gm, gds and device capacitances (ngspice's, BSIM4's cgg, cdd, css, capbd, "
          "capbs and overlaps; douprim.studies.core_poles): the load mirror's pole at d8 (its zero at 2p), the `in` "
          "node with isnk1 held, and each follower loop's T(s) from its two nodes. The pair's gate capacitance is "
          "bootstrapped by its degenerated source (the gain A given). Against the AC: the d8 pole as the -3 dB "
          "point of v(d8)/(v(in) - v(isnk1)), the `in` node's as that of (v(in) - v(isnk1))/iin (both from a sweep "
          f"on to {LOOP_FSTOP / 1e6:g} MHz, the -3 dB point against the value at {POLE_REF_HZ / 1e3:g} kHz), the loops' crossovers from the loop break. Held to "
          f"{HAND_AGREE:.0%}.",
          "",
          "| corner | d8 pole hand / AC, MHz | doublet of the AC pole at 2 MHz, dB | in pole hand / AC, MHz | M1-side loop fc hand / AC, MHz | "
          "M2-side loop fc hand / AC, MHz | +200 fF: M1 side, M2 side, MHz | pair bootstrap A | outside 30% |",
          "|---|---:|---:|---:|---:|---:|---:|---:|---|"]
    for r in rows:
        h, a = r["hand"], r["ac_poles"]
        miss = [k for k, ok in checks(r).items() if not ok]
        boots = sorted(set(round(x, 3) for x in h["boot"].values()))
        L.append(f"| {r['corner']} | {_mhz(h['d8']['p_hz'])} / {_mhz(a['d8'])} | {doublet_db(a['d8']):+.2f} | "
                 f"{_mhz(h['in']['p_hz'])} / {_mhz(a['in'])} | {_mhz(h['loops']['m1side']['fc_hz'])} / "
                 f"{_mhz(r['loops']['m1side']['fc_hz'])} | {_mhz(h['loops']['m2side']['fc_hz'])} / "
                 f"{_mhz(r['loops']['m2side']['fc_hz'])} | "
                 + ", ".join(f"{_mhz(h['loops'][k + '_route']['fc_hz'])} / {_mhz(r['loops_route'][k]['fc_hz'])}"
                             for k in LOOPS)
                 + f" | {', '.join(f'{b:.2f}' for b in boots)} | "
                 f"{'; '.join(miss) if miss else 'none'} |")
    L += ["",
          "## The loops' poles by hand",
          "",
          "With the compensation, each loop is a two-stage loop: the follower (its source transconductance a_f) "
          "drives the gate node, the PMOS (gm_p) drives the source node, and the Miller MiM (in series with its "
          "nulling resistor) joins the two. Its poles by hand: the gate node's, Miller-multiplied, "
          "p_gate = G1 / 2 pi (C1 + Cc (1 + gm_p / G2)), the source node's, split off, p_src = gm_p Cc / "
          "2 pi (C1 C2 + Cc (C1 + C2)), and the crossover near a_f / 2 pi Cc; the crossover is taken from the whole "
          "hand T(s) (douprim.studies.core_poles.follower_loop). The MiM's C is the kit run's at the corner, the "
          "resistor its nominal body. At tt:",
          "",
          "| loop | a_f, uS | gm_p, uS | C1, fF | C2, fF | p_gate, kHz | p_src, MHz | a_f / 2 pi Cc, MHz | fc hand, MHz | "
          "fc loop break, MHz | hand / break |",
          "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        if r["corner"] != "tt":
            continue
        for k in LOOPS:
            h = r["hand"]["loops"][k]
            if "p_gate_hz" not in h:
                continue
            a = r["loops"][k]["fc_hz"]
            L.append(f"| {k} | {h['a_f'] * 1e6:.1f} | {h['gm_p'] * 1e6:.1f} | {h['c1'] * 1e15:.0f} | {h['c2'] * 1e15:.0f} | "
                     f"{h['p_gate_hz'] / 1e3:.3g} | {h['p_src_hz'] / 1e6:.3g} | {h['gbw_hz'] / 1e6:.3g} | "
                     f"{h['fc_hz'] / 1e6:.3g} | {a / 1e6:.3g} | {h['fc_hz'] / a:.2f} |")
    L += ["",
          "## The follower loops",
          "",
          "Broken at the PMOS gates by Middlebrook's double injection (douprim.measure.loopgain; probes named in "
          f"the deck's header), AC {FSTART:g} Hz-{LOOP_FSTOP / 1e9:g} GHz: the M1-side loop (M4, M6; node ib1b, "
          "source isnk1) and the M2-side loop (M3, M5; node ib1a, source isnk2) of core A, with no added "
          f"capacitance and with +{ROUTE_F * 1e15:.0f} fF on isnk1, isnk2, ib1a and ib1b (design review D5). "
          "Gain crossover fc, phase margin PM, gain margin GM (at the phase crossover; 'over' the margin at the "
          "sweep's last point where the phase never reaches -180 deg) and low-frequency loop gain T0.",
          "",
          "| corner | M1 side: fc, MHz | PM, deg | GM, dB | T0, dB | +200 fF: fc, MHz | PM, deg | GM, dB | "
          "M2 side: fc, MHz | PM, deg | GM, dB | T0, dB | +200 fF: fc, MHz | PM, deg | GM, dB |",
          "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for r in rows:
        a, b = r["loops"], r["loops_route"]
        L.append(f"| {r['corner']} | " + " | ".join(
            f"{_mhz(a[k]['fc_hz'])} | {a[k]['pm_deg']:.1f} | {gm_text(a[k])} | {a[k]['t0_db']:.1f} | "
            f"{_mhz(b[k]['fc_hz'])} | {b[k]['pm_deg']:.1f} | {gm_text(b[k])}" for k in LOOPS) + " |")
    low = [(r["corner"], k + t, m["pm_deg"]) for r in rows for t, ls in (("", r["loops"]), (" +200 fF", r["loops_route"]))
           for k, m in ls.items() if m["pm_deg"] < PM_AIM_DEG]
    L += ["",
          f"The least phase margin is {m_least['pm_deg']:.1f} deg ({k_least.replace('_route', ' +200 fF')}, "
          f"{c_least}) at {_mhz(m_least['fc_hz'])} MHz. "
          + (f"Under {PM_AIM_DEG:g} deg: " + "; ".join(f"{c} {k} {p:.1f}" for c, k, p in low) + "."
             if low else f"Every loop holds {PM_AIM_DEG:g} deg or more."),
          ""]
    L += closed_section(j)
    return "\n".join(L)


def gm_text(m: dict) -> str:
    return f"over {m['gm_floor_db']:.0f}" if math.isinf(m["gm_db"]) else f"{m['gm_db']:.1f}"


def closed_section(j: dict) -> list[str]:
    """The closed-loop second opinion's section of the document (none when it was not run)."""
    if not j["closed"]:
        return []
    L = ["## The M1-side loop closed: a second opinion",
         "",
         f"The loop is left closed (the probes at 0) and core A's isnk1 is driven by a current source: in AC "
         f"(1 A) for the impedance Z seen there, and in a transient by a {STEP_NA:g} nA step at {STEP_US:g} us "
         f"(1 ns edge, {TSTEP_NS:g} ns fixed step to {TSTOP_US:g} us) whose answer is read at the PMOS gate node "
         "ib1b (the loop's correction, a closed-loop low-pass). douprim.measure.closedloop takes Z's peaking over "
         f"its +20 dB/decade asymptote (through the point of {Z_REF_BAND[0] / 1e6:g}-{Z_REF_BAND[1] / 1e6:g} MHz where |Z| "
         "rises nearest that slope) and the step's overshoot and ringing, and turns "
         "each into the phase margin that a two-pole loop with that peaking or overshoot has; beside them stands "
         "what the loop break's margin and crossover predict for a two-pole loop. Run at tt and at the corner of "
         "the M1-side loop's least margin, without the routing capacitance.",
         "",
         "| corner | loop break: PM, deg | fc, MHz | Z peaking, dB | at, MHz | predicted, dB | implied PM, deg | "
         "overshoot | predicted | ringing, MHz | predicted, MHz | cycles over 5% | implied PM, deg |",
         "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for c in j["closed"]:
        r = next(x for x in j["rows"] if x["corner"] == c["corner"])
        m = r["loops"]["m1side"]
        p = closedloop.predict(m["fc_hz"], m["pm_deg"])
        z, st = c["z"], c["step"]

        def pm(x):
            return f"{'at least ' if x.at_least else ''}{x.value:.1f}"
        ring = f"{st['ring_hz'] / 1e6:.2f}" if st["ring_hz"] else "none"
        ring_p = f"{p['fd_hz'] / 1e6:.2f}" if p["fd_hz"] else "none"
        L.append(f"| {c['corner']} | {m['pm_deg']:.1f} | {_mhz(m['fc_hz'])} | {z['peaking_db']:.2f} | "
                 f"{z['f_peak_hz'] / 1e6:.2f} | {p['peaking_db']:.2f} | {pm(c['pm_peaking'])} | "
                 f"{st['overshoot'] * 100:.1f}% | {p['overshoot'] * 100:.1f}% | {ring} | {ring_p} | {st['excursions']} | "
                 f"{pm(c['pm_overshoot'])} |")
    L.append("")
    return L


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--only", default="", help="comma-separated corners (no doc is written)")
    ap.add_argument("--jobs", type=int, default=4)
    args = ap.parse_args(argv)
    names = args.only.split(",") if args.only else list(spice.corners())
    unknown = [n for n in names if n not in spice.corners()]
    if unknown:
        print(f"douprim.studies.core_ac: unknown corners {unknown}", file=sys.stderr)
        return 1
    t0 = time.time()
    try:
        j = judge(*run_all(names, args.jobs, sense="tt" in names, closed="tt" in names))
    except (StudyError, cob.StudyError, spice.SimError, SizerError, cells.DesignError, parasitics.ParasiticsError) as exc:
        print(f"douprim.studies.core_ac: {exc}", file=sys.stderr)
        return 1
    text = doc(j, time.time() - t0, names)
    if not args.only:
        KCAL.write_text(kcal.text(j["kcal"], j["basis"], COMMAND))
        print(f"wrote {KCAL}")
    return finish("douprim.studies.core_ac", text, None if args.only else DOC, j["verdicts"])


if __name__ == "__main__":
    sys.exit(main())
