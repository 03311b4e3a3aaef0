# ---------------------------------------------------------------------------
# biasbench.py    the bias cell's own bench runs
# ---------------------------------------------------------------------------
"""cci_bias alone on its own bench (benches/bias.sp.j2): operating point, supply sweep, an output's
compliance sweep and power-up ramps, each output loaded at the voltage the core puts on it.

The loads ride on vdd (the core's nodes are vdd less a drop: VS = VDD - VGS2, ib1a = VDD - VSG5,
itail = VDD - VSG11); the drops are the sized core's at each corner (douprim.sizer.bias.compliance: the
least VS over the core's swing for the sinks, the highest ib1 node for the sources, VDD - VSG11
for the tail reference; icm, whose loop is not built, at half the supply). Run folders:
build/bench/bias/<case>/.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from douprim import ROOT, cells, spice
from douprim.measure import vdsat
from douprim.sizer.data import load
from douprim.sizer.devices import Mos, pnp_dveb, pnp_veb, vg_sat, vs_sat
from douprim.sizer.core_search import build, read_choice
from douprim.sizer.bias import P_UNIT, bias_flat, bias_laws, bias_ptat, compliance, read_bias

RUNS = ROOT / "build" / "bench" / "bias"
NETLIST = ROOT / "cells" / "cci_bias.spice"
ICM_DROP = 0.9          # V: icm's load, half the supply (the common-mode loop is the subtractor issue's)
# start values of the bias cell's operating point (a .nodeset, an initial guess only: without it the op
# of ff_hot_rclow settled with rb and y at -1e4 V, a false solution of the xhigh_po body's voltage law;
# whether the cell leaves zero by itself is the power-up ramps' question)
NODESET = {"ea": 0.7, "rb": 0.7, "eb": 0.64, "y": 0.7, "pg1": 0.75, "pg2": 0.75, "px1": 0.75, "px2": 0.75,
           "t1": 0.2, "t2": 0.2, "su": 0.0, "nd": 0.5, "nft": 0.5, "nf": 0.5}


_DATA = {}


def nfet_diodes(data, corner: str, cell, ip: float, fu: float) -> dict:
    """net -> the gate voltage of each nfet mirror's diode (its first member) at the current that the
    pfet mirrors' outputs on that net give (a unit on pg1 carries the PTAT current, on pg2 the flat unit),
    from the fitted ACM."""
    from douprim.primitives.mirror import Mirror
    feed = {}
    for inst in cell.instances:
        p = inst.primitive
        if isinstance(p, Mirror) and p.kind == "pfet":
            unit_i = {"pg1": ip, "pg2": fu}.get(inst.members[0][1][1])
            if unit_i is None:
                continue
            for (name, (d, *_)), r in zip(inst.members[1:], p.ratio[1:]):
                feed[d] = feed.get(d, 0.0) + r * p.multiplier * unit_i
    out = {}
    for inst in cell.instances:
        p = inst.primitive
        if isinstance(p, Mirror) and p.kind == "nfet":
            net = inst.members[0][1][0]
            if feed.get(net, 0) > 0:
                dev = Mos("nfet", p.w, p.l, units=p.ratio[0] * p.multiplier)
                out[net] = vg_sat(data, corner, dev, feed[net], 0.0)
    return out


def start_values(corner: str | None, cell=None) -> dict:
    """NODESET with the loops' nodes at the sizer's values for the corner (the PNP's VEB at the PTAT
    current, dVEB below it, the mirrors' diodes and the pairs' tails from the fitted ACM): a start
    near the answer; a start 0.1 V off left ss_cold_rclow's first Newton pass on a singular matrix.
    With the cell given, the nfet mirrors' diodes too (nfet_diodes): with them at NODESET's 0.5 V, the
    two cores on the bias cell at ss_cold_rclow left that pass singular as well."""
    out = dict(NODESET)
    if corner is None:
        return out
    if "data" not in _DATA:
        _DATA["data"], _DATA["bias"] = load(kcal_csv=None), read_bias()
    data, b = _DATA["data"], _DATA["bias"]
    vdd = data.corners[corner]["vdd"]
    ip, fu = bias_ptat(data, corner, b), bias_flat(data, corner, b)
    ea = pnp_veb(data, corner, b.pnp, ip)
    unit = Mos("pfet", *P_UNIT)
    out.update(ea=ea, rb=ea, y=ea, eb=ea - pnp_dveb(data, corner, b.pnp, b.n),
               pg1=vdd - vg_sat(data, corner, unit, ip, 0.0), pg2=vdd - vg_sat(data, corner, unit, fu, 0.0),
               t1=vs_sat(data, corner, b.pair, ip, ea), t2=vs_sat(data, corner, b.pair, fu, ea))
    out.update(px1=out["pg1"], px2=out["pg2"])
    if cell is not None:
        out.update(nfet_diodes(data, corner, cell, ip, fu))
    return out


def string_nodes(cell) -> list[tuple[str, str, str, float]]:
    """(node, end a, end b, fraction of the way from a to b) of every inner node of the cell's resistor
    strings, as the resistor template names them (MEMBER_xK)."""
    from douprim.primitives.resistor import ResistorString
    out = []
    for inst in cell.instances:
        if not isinstance(inst.primitive, ResistorString):
            continue
        for (name, (a, b, _)), r in zip(inst.members, inst.primitive.ratio):
            units = r * inst.primitive.multiplier
            out += [(f"{name}_x{k}", a, b, k / units) for k in range(1, units)]
    return out


def nodeset(cell, prefix: str = "xbias.", corner: str | None = None) -> str:
    """The .nodeset pairs of the bias cell's inner nets (start_values), and of the strings' inner
    nodes, spaced evenly between their ends (the xhigh_po body's voltage law turns negative far
    outside the rails, where a free inner node otherwise lets the solver land)."""
    vals = start_values(corner, cell)
    start = dict(vals, vss=0.0)
    out = {n: vals[n] for n in cell.nets() if n in vals and n not in cell.ports}
    for node, a, b, frac in string_nodes(cell):
        if a in start and b in start:
            out[node] = start[a] + (start[b] - start[a]) * frac
    return " ".join(f"v({prefix}{n})={x:.4g}" for n, x in sorted(out.items()))


class BenchError(RuntimeError):
    """A bias run that failed, printed less than asked, or a table that cannot be read."""


def load_cell():
    return cells.load(cells.DESIGN, "bias")


def kinds(cell=None) -> dict:
    """port -> 'source' or 'sink' (a PMOS output from vdd, or an NMOS one to vss), from the cell's
    mirrors: a port on a pfet member's drain is a source."""
    cell = cell or load_cell()
    out = {}
    for inst in cell.instances:
        prim = inst.primitive
        if getattr(prim, "kind", None) not in ("nfet", "pfet"):
            continue
        for _, nets in inst.members:
            if nets[0] in cell.ports and nets[0] not in ("vdd", "vss"):
                k = "source" if prim.kind == "pfet" else "sink"
                if out.get(nets[0], k) != k:
                    raise BenchError(f"port {nets[0]} is both a source and a sink")
                out[nets[0]] = k
    missing = [p for p in cell.ports if p not in ("vdd", "vss") and p not in out]
    if missing:
        raise BenchError(f"ports {missing} reach no transistor's drain")
    return out


def drops(corner: str, data=None) -> dict:
    """port -> its load's drop from vdd at a corner (module docstring)."""
    data = data or load()
    d = build(data, read_choice())
    b = read_bias()
    m = compliance(data, corner, d, b)
    vdd = data.corners[corner]["vdd"]
    ref = d.tail_ref * bias_laws(data, corner, b)["tail"]
    m11 = Mos("pfet", d.tail.unit_w, d.tail.unit_l, units=d.tail_ratio[0])
    out = {}
    for p in kinds():
        if p.startswith("isnk"):
            out[p] = vdd - m["vs_low"]
        elif p.startswith("ib1"):
            out[p] = vdd - m["ib1_high"]
        elif p.startswith("itail"):
            out[p] = vg_sat(data, corner, m11, ref, 0.0)
        elif p == "icm":
            out[p] = ICM_DROP
        else:
            raise BenchError(f"no load rule for port {p}")
    return out


def currents(vals: dict, ks: dict, prefix: str = "i(v") -> dict:
    """port -> the output's current (A, positive out of a source, into a sink) from the ammeters."""
    out = {}
    for p, k in ks.items():
        key = f"{prefix}{p})"
        if key not in vals:
            raise BenchError(f"no current of {p} ({key})")
        out[p] = vals[key] if k == "source" else -vals[key]
    return out


def deck(corner: str, mode: str, cell=None, netlist: Path | None = None, corner_dict: dict | None = None,
         drop: dict | None = None, ramp: float = 0.0, sweep: str = "", line=(2.0, 1.6, -0.01),
         prints=(), points: int = 20000, vdd: float | None = None) -> str:
    cell = cell or load_cell()
    c = dict(corner_dict or spice.corners()[corner])
    if vdd is not None:
        c["vdd"] = vdd
    ks = kinds(cell)
    drop = drop or drops(corner)
    inner = sorted(n for n in cell.nets() if n not in cell.ports and "_x" not in n)
    stop = 1e-6 + ramp + max(2 * ramp, 100e-6) if ramp else 0.0
    return spice.bench_template("bias.sp.j2").render(
        what={"op": "operating point", "line": "supply sweep", "compliance": f"compliance of {sweep}",
              "ramp": f"power-up, {ramp:g} s ramp"}[mode],
        corner=corner, header=spice.header(c), netlist=str(netlist or NETLIST), ports=cell.ports,
        vdd=f"{c['vdd']:g}", ramp=ramp, sweep=sweep, loads=[(p, drop[p]) for p in ks], mode=mode,
        nodes=[f"v({p})" for p in cell.ports] + [f"v(xbias.{n})" for n in inner],
        currents=[f"i(v{p})" for p in ks], prints=list(prints), line=line, cstep=f"{c['vdd'] / 360:.4g}",
        nodeset=nodeset(cell, corner=corner),
        step=f"{stop / points:.4g}", stop=f"{stop:.6g}")


def run_op(corner: str, cell=None, netlist: Path | None = None, folder: Path | None = None,
           corner_dict: dict | None = None, tag: str = "", drop: dict | None = None) -> dict:
    """The operating point: node voltages, each output's current, I(vdd), every unit's vds/vdsat."""
    cell = cell or load_cell()
    ks = kinds(cell)
    us = vdsat.units(cell, "xbias")
    prints = vdsat.wanted(us)
    text = deck(corner, "op", cell, netlist, corner_dict, drop, prints=prints)
    folder = folder or RUNS / f"op_{corner}{tag}"
    want = [f"i(v{p})" for p in ks] + ["i(vdd)"] + prints
    vals = spice.run(text, folder, want)
    return {"corner": corner, "values": vals, "currents": currents(vals, ks), "idd": -vals["i(vdd)"],
            "margins": vdsat.margins(vals, us), "folder": folder}


def read_table(path: Path, columns: int) -> np.ndarray:
    """A wrdata table of `columns` (x, y) pairs: rows of 2*columns numbers; fails on a missing,
    short, ragged or non-finite file."""
    if not path.is_file():
        raise BenchError(f"no table {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise BenchError(f"{path}: {exc}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise BenchError(f"{path}: {data.shape} is not rows of {2 * columns} numbers")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return data


def run_line(corner: str, cell=None, line=(2.0, 1.6, -0.01), folder: Path | None = None) -> dict:
    """Each output's current over a supply sweep: port -> (vdd, current) arrays."""
    cell = cell or load_cell()
    ks = kinds(cell)
    folder = folder or RUNS / f"line_{corner}"
    spice.run(deck(corner, "line", cell, line=line), folder)
    data = read_table(folder / "line.txt", len(ks) + 1)
    x = data[:, 0]
    out = {"vdd": x}
    for i, (p, k) in enumerate(ks.items()):
        y = data[:, 2 * i + 1]
        out[p] = y if k == "source" else -y
    out["idd"] = -data[:, 2 * len(ks) + 1]
    return out


def run_compliance(corner: str, port: str, cell=None, folder: Path | None = None) -> dict:
    """One output's current over its voltage, 0 to VDD."""
    cell = cell or load_cell()
    ks = kinds(cell)
    if port not in ks:
        raise BenchError(f"{port} is no output of {cell.name}")
    folder = folder or RUNS / f"compliance_{corner}_{port}"
    spice.run(deck(corner, "compliance", cell, sweep=port), folder)
    data = read_table(folder / "compliance.txt", 1)
    y = data[:, 1]
    return {"v": data[:, 0], "i": y if ks[port] == "source" else -y, "kind": ks[port]}


def run_ramp(corner: str, ramp: float, cell=None, netlist: Path | None = None, folder: Path | None = None,
             tag: str = "", points: int = 20000) -> dict:
    """Each output's current after a supply ramp from 0 V: port -> arrays, and 't', 't_up' (the
    ramp's end)."""
    cell = cell or load_cell()
    ks = kinds(cell)
    folder = folder or RUNS / f"ramp_{corner}_{ramp:g}{tag}"
    spice.run(deck(corner, "ramp", cell, netlist, ramp=ramp, points=points), folder)
    data = read_table(folder / "ramp.txt", len(ks))
    out = {"t": data[:, 0], "t_up": 1e-6 + ramp, "ramp": ramp}
    for i, (p, k) in enumerate(ks.items()):
        y = data[:, 2 * i + 1]
        out[p] = y if k == "source" else -y
    return out
