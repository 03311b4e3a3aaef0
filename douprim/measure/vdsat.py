"""Each transistor's margin to its intended region, by ngspice's own vdsat (BSIM4's).

Saturation is meant: margin = |vds| - |vdsat|. Triode is meant: margin = |vdsat| - |vds|.
Off is meant (a start-up device once its cell runs): margin = |vth| - |vgs|. A positive margin
is in the intended region. The inner units of a series stack (every
unit but the drain-end one) are the long channel's own linear part, so they are meant
to be in triode; the stack's drain-end unit takes the group's intended region.

This is the schematic-netlist check of design-review finding R1. After extraction the
devices are renumbered, so the benches of the specification judge regions from node
voltages instead (a later measurement).
"""
from __future__ import annotations

from dataclasses import dataclass

SAT, TRIODE, OFF = "saturation", "triode", "off"


class RegionError(ValueError):
    """A value the check needs is missing or is not a number."""


@dataclass(frozen=True)
class Unit:
    path: str       # ngspice device path, e.g. m.xdut.xm1_0.msky130_fd_pr__nfet_01v8
    label: str      # e.g. M1_0
    intent: str     # SAT or TRIODE


def units(cell, dut: str = "xdut") -> list[Unit]:
    """Every MOS unit of a douprim Cell with its intended region (the design's `triode` and `off`
    lists name members; every other member is meant to be saturated)."""
    triode = set(cell.sizes.get("triode", []))
    off = set(cell.sizes.get("off", []))
    out = []
    for inst in cell.instances:
        prim = inst.primitive
        if not hasattr(prim, "kind") or prim.kind not in ("nfet", "pfet"):
            continue
        for (name, _nets), r in zip(inst.members, prim.ratio):
            n = r * prim.multiplier
            for i in range(n):
                intent = TRIODE if name in triode else OFF if name in off else SAT
                if getattr(prim, "pattern", "") == "series" and i > 0:
                    intent = TRIODE
                out.append(Unit(f"m.{dut}.x{name.lower()}_{i}.m{prim.model}", f"{name}_{i}", intent))
    return out


def wanted(us: list[Unit]) -> list[str]:
    """The ngspice vectors the check reads, for a control block's print lines."""
    return [f"@{u.path}[{q}]" for u in us for q in (("vgs", "vth") if u.intent == OFF else ("vds", "vdsat"))]


def margins(vals: dict, us: list[Unit]) -> dict:
    """label -> margin in volts; raises RegionError when a value is missing or not finite."""
    out = {}
    for u in us:
        if u.intent == OFF:
            try:
                vgs, vth = float(vals[f"@{u.path}[vgs]".lower()]), float(vals[f"@{u.path}[vth]".lower()])
            except KeyError as exc:
                raise RegionError(f"{u.label}: no value for {exc.args[0]}") from None
            except (TypeError, ValueError):
                raise RegionError(f"{u.label}: vgs or vth is not a number") from None
            if not all(abs(x) < float("inf") for x in (vgs, vth)):
                raise RegionError(f"{u.label}: vgs or vth is not finite")
            out[u.label] = abs(vth) - abs(vgs)
            continue
        try:
            vds = float(vals[f"@{u.path}[vds]".lower()])
            vdsat = float(vals[f"@{u.path}[vdsat]".lower()])
        except KeyError as exc:
            raise RegionError(f"{u.label}: no value for {exc.args[0]}") from None
        except (TypeError, ValueError):
            raise RegionError(f"{u.label}: vds or vdsat is not a number") from None
        if vds != vds or vdsat != vdsat or abs(vds) == float("inf") or abs(vdsat) == float("inf"):
            raise RegionError(f"{u.label}: vds or vdsat is not finite")
        if u.intent == SAT:
            out[u.label] = abs(vds) - abs(vdsat)
        elif u.intent == TRIODE:
            out[u.label] = abs(vdsat) - abs(vds)
        else:
            raise RegionError(f"{u.label}: unknown intended region {u.intent!r}")
    if not out:
        raise RegionError("no transistor to judge")
    return out


def worst(m: dict) -> tuple[str, float]:
    """The smallest margin and its device (the first in order on a tie)."""
    if not m:
        raise RegionError("no margin to judge")
    label = min(m, key=lambda k: m[k])
    return label, m[label]
