# ---------------------------------------------------------------------------
# core_poles.py   the core's poles by hand
# ---------------------------------------------------------------------------
"""Poles of the core by hand, from the operating point's small-signal values (douprim.studies.core_ac).

Each MOS unit's gm, gds, gmbs and capacitances are ngspice's own at the operating point (BSIM4's
@m...[cgg] and the rest, printed by the AC deck). A node's capacitance is the sum, over every unit
terminal on the node, of that terminal's self-capacitance: a gate cgg + cgso + cgdo, a drain
cdd + cgdo + capbd, a source css + cgso + capbs (the kit's models have permod = 1, so capbd and
capbs are the junctions of the drawn ad/as/pd/ps), plus the bench's routing capacitance where set.
The couplings between nodes are counted in full to ground, with one exception: the degenerated
pair's gate-source capacitance (-cgs + cgso) is bootstrapped by its source, which follows the
gate with the gain A = gm R / (1 + (gm + gmbs + gds) R), R the degeneration from the operating
point ((v(source) - v(tc)) / id; the string's midpoint tc held for the differential signal), so
only (1 - A) of it counts. A hand estimate.

- The load mirror's doublet: the pole at d8, p = (gm + gds of M9, + gds of M8) / (2 pi C_d8), and
  its zero at 2p (half of the pair's current reaches vc through M7 directly).
- The `in` node: p = gds1 / (2 pi C_in), M1 in triode with isnk1 taken as held.
- The flipped-follower loops (node 1 the follower's drain and the PMOS's gates, node 2 the
  follower's source): T(s) = a_f gm_p / (Y1 Y2 - a_f gds_f), a_f = gm + gmbs + gds of the follower
  (the follower's current gds_f v1 - a_f v2 leaves node 1 and enters node 2; gds_f is in Y1),
  Y1 = G1 + s C1, Y2 = s C2 + G2 + a_f + Y_x, where Y_x is the input device's branch: M1 with
  `in` floating behind C_in (Y = a1 s C_in / (gds1 + s C_in)), or M2's series stack with its drain
  held at `out` (the chain's source conductance). G1, G2 are the output conductances on the nodes.
  The crossover and phase margin of T come from douprim.measure.loopgain.margins on the study's
  frequency grid. With the compensation a Miller branch Yc = s Cc / (1 + s Cc Rz) joins node 1 to
  node 2, and T = gm_p (a_f + Yc) / ((Y1 + Yc)(Y2 + Yc) - (gds_f + Yc)(a_f + Yc)); its two poles by
  hand are the gate node's, Miller-multiplied, G1 / 2 pi (C1 + Cc (1 + gm_p / G2)), and the source
  node's, split off, gm_p Cc / 2 pi (C1 C2 + Cc (C1 + C2)).
"""
from __future__ import annotations

import math

import numpy as np

from douprim.measure import loopgain, vdsat

SMALL = ("gm", "gds", "gmbs", "id")
CAPS = ("cgg", "cgs", "cdd", "css", "capbd", "capbs", "cgso", "cgdo")
PARAMS = SMALL + CAPS
TERMINAL = {"g": ("cgg", "cgso", "cgdo"), "d": ("cdd", "cgdo", "capbd"), "s": ("css", "cgso", "capbs")}


class PoleError(ValueError):
    """A value the hand calculation needs is missing, or a node has no device."""


def unit_terminals(cell, prefix: str, portmap: dict | None = None) -> list[dict]:
    """Every MOS unit of a Cell as the bench names it: {path, label, member, d, g, s, b}; path and label
    are douprim.measure.vdsat.units', the nets as the primitive templates write them (a series group's
    inner nodes MEMBER_xK), ports renamed by portmap and inner nets under the instance (prefix 'xa.')."""
    portmap = portmap or {}

    def net(n):
        return portmap.get(n, n) if n in cell.ports else f"{prefix}{n}"

    nets = []
    for inst in cell.instances:
        prim = inst.primitive
        if getattr(prim, "kind", None) not in ("nfet", "pfet"):
            continue
        series = getattr(prim, "pattern", "") == "series"
        for (name, (d, g, s, b)), r in zip(inst.members, prim.ratio):
            n = r * prim.multiplier
            for i in range(n):
                top = d if (not series or i == 0) else f"{name}_x{i}"
                bot = s if (not series or i == n - 1) else f"{name}_x{i + 1}"
                nets.append({"label": f"{name}_{i}", "member": name, "d": net(top), "g": net(g), "s": net(bot),
                             "b": net(b)})
    units = vdsat.units(cell, prefix.rstrip("."))
    if [u.label for u in units] != [x["label"] for x in nets]:
        raise PoleError("the cell's MOS units and douprim.measure.vdsat.units disagree")
    return [dict(x, path=u.path) for u, x in zip(units, nets)]


def wanted(units: list[dict]) -> list[str]:
    return [f"@{u['path']}[{q}]" for u in units for q in PARAMS]


def value(vals: dict, u: dict, q: str) -> float:
    key = f"@{u['path']}[{q}]".lower()
    if key not in vals:
        raise PoleError(f"the deck printed no {key}")
    x = vals[key]
    if not math.isfinite(x):
        raise PoleError(f"{key} = {x} is not finite")
    return x


def on(units: list[dict], nets, terminal: str | None = None) -> list[tuple[dict, str]]:
    """(unit, terminal) of every unit terminal (d, g, s) on one of nets."""
    nets = {nets} if isinstance(nets, str) else set(nets)
    return [(u, t) for u in units for t in ("d", "g", "s") if u[t] in nets and terminal in (None, t)]


def node_cap(vals: dict, units: list[dict], nets, extra: float = 0.0, boot: dict | None = None) -> float:
    """The hand capacitance of a node (module docstring), in F; boot: unit path -> the gain by which
    its source follows its gate (bootstrap). Fails on a node with no device."""
    terms = on(units, nets)
    if not terms:
        raise PoleError(f"no device terminal on {sorted({nets} if isinstance(nets, str) else nets)}")
    boot = boot or {}
    c = extra + sum(value(vals, u, q) for u, t in terms for q in TERMINAL[t])
    for u, t in terms:
        if t == "g" and u["path"] in boot:
            c -= boot[u["path"]] * (-value(vals, u, "cgs") + value(vals, u, "cgso"))
    return c


def bootstrap(vals: dict, units: list[dict], pair: tuple[str, str], mid: str, r_side: float | None = None) -> dict:
    """unit path -> A of every unit of the two pair members whose sources sit on a degeneration
    to mid (module docstring). r_side: each side's degeneration in ohm when given (a split tail's
    string carries almost no current at balance, so the operating point cannot show it); without it,
    (v(source) - v(mid)) / id from the operating point (a common tail's halves carry the pair's current)."""
    out = {}
    for name in pair:
        side = member(units, name)
        src = {u["s"] for u in side}
        if len(src) != 1:
            raise PoleError(f"{name}'s units do not share one source")
        (s_net,) = src
        for v in (s_net, mid):
            if f"v({v})" not in vals:
                raise PoleError(f"the deck printed no v({v})")
        i = abs(total(vals, side, "id"))
        if r_side is not None:
            r = r_side
        else:
            r = abs(vals[f"v({s_net})"] - vals[f"v({mid})"]) / i if i > 0 else 0.0
        if not r > 0:
            raise PoleError(f"{name}: no positive degeneration from {s_net} to {mid} ({r:.3g} ohm)")
        gm, g = total(vals, side, "gm"), total(vals, side, "gm") + total(vals, side, "gmbs") + total(vals, side, "gds")
        a = gm * r / (1 + g * r)
        out.update({u["path"]: a for u in side})
    return out


def member(units: list[dict], name: str) -> list[dict]:
    out = [u for u in units if u["member"] == name]
    if not out:
        raise PoleError(f"no unit of {name}")
    return out


def total(vals: dict, units: list[dict], q: str) -> float:
    return sum(value(vals, u, q) for u in units)


def drain_gds(vals: dict, units: list[dict], nets) -> float:
    """The output conductance that the units with a drain on the nets put there."""
    return sum(value(vals, u, "gds") for u, _ in on(units, nets, "d"))


def chain_conductance(vals: dict, stack: list[dict]) -> float:
    """Small-signal conductance seen at the source of a series stack (units top, drain end, first)
    whose gate, bulk and top drain are held: each unit's current gds v_d - (gm + gmbs + gds) v_s."""
    i = 1.0
    vd = 0.0
    for u in stack:
        a = value(vals, u, "gm") + value(vals, u, "gmbs") + value(vals, u, "gds")
        vd = (value(vals, u, "gds") * vd - i) / a        # this unit's source voltage for current i
    if vd >= 0:
        raise PoleError("the stack's source conductance is not positive")
    return -i / vd


def pole(g: float, c: float) -> float:
    if not (g > 0 and c > 0):
        raise PoleError(f"a pole needs a positive conductance and capacitance, not {g:.3g} S, {c:.3g} F")
    return g / (2 * math.pi * c)


def d8_pole(vals: dict, core: list[dict], d8: str, extra: float = 0.0) -> dict:
    """The load mirror's pole at d8 and the doublet's zero (module docstring); extra: wiring on d8."""
    diode = [u for u in core if u["d"] == d8 and u["g"] == d8]
    if not diode:
        raise PoleError(f"no diode-connected unit on {d8}")
    g = total(vals, diode, "gm") + total(vals, diode, "gds") + drain_gds(vals, [u for u in core if u not in diode], d8)
    c = node_cap(vals, core, d8, extra)
    p = pole(g, c)
    return {"g": g, "c": c, "p_hz": p, "z_hz": 2 * p}


def in_pole(vals: dict, core: list[dict], node_in: str, m1: str = "M1", boot: dict | None = None,
            extra: float = 0.0) -> dict:
    """The `in` node's pole (module docstring); extra: wiring on the node."""
    units = member(core, m1)
    g = total(vals, units, "gds")
    c = node_cap(vals, core, node_in, extra, boot)
    return {"g": g, "c": c, "p_hz": pole(g, c)}


def follower_loop(vals: dict, units: list[dict], f, follower: str, pmos: str, node1, node2: str,
                  branch: str, node_in: str | None = None, route: float = 0.0, boot: dict | None = None,
                  miller: tuple[float, float] | None = None, c1_extra: float = 0.0, c2_extra: float = 0.0) -> dict:
    """The hand loop gain T(f) of one flipped-follower loop and its margins (module docstring).
    units: every unit of the bench with a terminal on the loop's nodes (the core's and the bias
    cell's); branch 'M1' (its drain on node_in, floating) or 'M2' (a stack to a held drain); miller:
    the compensation (Cc in F, its series Rz in ohm) from node 1 to node 2; c1_extra, c2_extra: more
    capacitance on node 1 (a MiM to vdd, wiring) and node 2 (wiring)."""
    fol, pm = member(units, follower), member(units, pmos)
    a_f = total(vals, fol, "gm") + total(vals, fol, "gmbs") + total(vals, fol, "gds")
    gds_f = total(vals, fol, "gds")
    gm_p = total(vals, pm, "gm")
    c1 = node_cap(vals, units, node1, route + c1_extra, boot)
    c2 = node_cap(vals, units, node2, route + c2_extra, boot)
    g1 = drain_gds(vals, units, node1)
    g2 = drain_gds(vals, units, node2)         # the PMOS's and the sink's (no follower or branch drain is there)
    s = 2j * math.pi * np.asarray(f, dtype=float)
    x = member(units, branch)
    if branch == "M1":
        a1 = total(vals, x, "gm") + total(vals, x, "gmbs") + total(vals, x, "gds")
        gds1 = total(vals, x, "gds")
        c_in = node_cap(vals, units, node_in, boot=boot)
        y_x = a1 * s * c_in / (gds1 + s * c_in)
        g_x = a1                                # the branch at high frequency (`in` held by its capacitance)
    else:
        y_x = chain_conductance(vals, x)
        g_x = y_x
    yc = 0.0
    out = {}
    if miller is not None:
        cc, rz = miller
        if not (cc > 0 and rz >= 0):
            raise PoleError(f"a Miller branch needs Cc > 0 and Rz >= 0, not {cc:.3g} F, {rz:.3g} ohm")
        yc = s * cc / (1 + s * cc * rz)
        g2_mid = g2 + a_f + g_x
        out = {"p_gate_hz": pole(g1, c1 + cc * (1 + gm_p / g2_mid)),
               "p_src_hz": gm_p * cc / (2 * math.pi * (c1 * c2 + cc * (c1 + c2))),
               "gbw_hz": a_f / (2 * math.pi * cc)}
    y1 = g1 + s * c1
    y2 = s * c2 + g2 + a_f + y_x
    t = gm_p * (a_f + yc) / ((y1 + yc) * (y2 + yc) - (gds_f + yc) * (a_f + yc))
    m = loopgain.margins(f, t)
    return {"t": t, "c1": c1, "c2": c2, "g1": g1, "g2": g2, "a_f": a_f, "gm_p": gm_p, **out, **m}
