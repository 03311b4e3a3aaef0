"""Each transistor's margin to its intended region, from node voltages and the fitted ACM model.

After extraction the devices are renumbered, so the specification's benches cannot read a
device's own vdsat; they print node voltages. This check judges every logical transistor of
a cell from those voltages with the ACM equations of douprim.acm (the dissertation's
appendix A) and the fitted parameters of douprim.fit (architecture, sections 2.4 and 6, row
"regions" of the op bench and "regions_mc" of the offset bench).

Per device, with bulk-referred voltages (a pfet's signs flipped: VG' = VB - VG, ...) and the
channel's ends taken symmetric (source and drain swapped where VD' < VS'):

    VP = (VG' - VT0) / n,   i_f from (VP - VS') / phi_t  (A5, A6)
    VDSsat = phi_t (sqrt(1 + i_f) + 3)                       (A10)
    saturation meant: margin = VDS' - VDSsat;  triode meant: margin = VDSsat - |VDS'|
    off meant (a start-up device once its cell runs): margin = VS' - VP (below pinch-off)

A positive margin is inside the intended region. The margin needs n and VT0 only; IS is read
for the device's ACM current (judge's id_a, for hand checks). The fit row of a device is the
one of its kind, its unit's L (a unit longer than the fit grid takes the longest row, as the
sizer does) and its finger's W class at the run's corner.

A logical device is one member of a MOS primitive: a group in series is one device of the
summed length, a group in parallel one of the summed width, a pair's or mirror's member
ratio * multiplier units in parallel. Resistors, MiM arrays and rings have no region.

Command line (a bench's post script):

    python3 -m douprim.measure.regions --corner tt --values FILE [--prefix xdut.]

reads ngspice's `name = value` lines, prints one line per device of the design file's core
(or of the section given with --section)
and last `region_margin_mv = <least margin in mV>`; it exits non-zero and prints no figure
when a node voltage is missing or unparsed, the corner is unknown, or a fit row is missing.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from douprim import acm
from douprim.measure import finite, vdsat

SAT, TRIODE, OFF = vdsat.SAT, vdsat.TRIODE, vdsat.OFF


class RegionError(vdsat.RegionError):
    """A voltage, a fit row or a device the check needs is missing or garbled."""


@dataclass(frozen=True)
class Device:
    """One logical transistor of a cell."""

    label: str          # the member's name, e.g. M7
    kind: str           # nfet or pfet
    w: float            # total W, um
    l: float            # total L, um
    unit_w: float       # W of one finger of a unit (the fit grid's W class), um
    unit_l: float       # L of one unit (the fit grid's L), um
    units: int          # unit devices drawn
    series: bool        # units in series (a long device)
    nets: tuple         # (d, g, s, b)
    intent: str         # SAT, TRIODE or OFF


def devices(cell) -> list[Device]:
    """The logical transistors of a douprim Cell (cells.load()) with their intended regions:
    triode for the names in the design's `triode` list, off for those in its `off` list,
    saturation for every other one."""
    from douprim.primitives.base import MosPrimitive
    triode = cell.sizes.get("triode", [])
    off = cell.sizes.get("off", [])
    for what, names in (("triode", triode), ("off", off)):
        if not isinstance(names, list) or not all(isinstance(t, str) for t in names):
            raise RegionError(f"the design's {what} list {names!r} is not a list of names")
    both = sorted(set(triode) & set(off))
    if both:
        raise RegionError(f"the design names {both} both triode and off")
    out = []
    for inst in cell.instances:
        prim = inst.primitive
        if not isinstance(prim, MosPrimitive):
            continue
        series = getattr(prim, "pattern", "") == "series"
        for (name, nets), r in zip(inst.members, prim.ratio):
            n = r * prim.multiplier
            wf = prim.w * prim.fingers
            w, l = (wf, prim.l * n) if series else (wf * n, prim.l)
            out.append(Device(name, prim.kind, w, l, prim.w, prim.l, n, series, tuple(nets),
                              TRIODE if name in triode else OFF if name in off else SAT))
    unknown = sorted((set(triode) | set(off)) - {d.label for d in out})
    if unknown:
        raise RegionError(f"the design's triode or off list names {unknown}, which are no transistors of {cell.name}")
    return out


def _finite(what: str, value) -> float:
    return finite(what, value, RegionError)


def node_voltages(values: dict, nets, prefix: str = "xdut.", ports=(), port_names: dict | None = None) -> dict:
    """net -> voltage from ngspice's printed values ({'v(xdut.d8)': 0.73, ...}).

    An inner net is read as v(<prefix><net>); a port of the cell (in `ports`) as v(<name>),
    its name in the bench (port_names, else its own name), since a subcircuit's port has no
    node of its own inside the instance. Fails on a missing, non-numeric or non-finite value."""
    port_names = port_names or {}
    ports = set(ports)
    low = {str(k).lower(): v for k, v in values.items()}
    out = {}
    for net in sorted(set(nets)):
        key = f"v({port_names.get(net, net)})" if net in ports else f"v({prefix}{net})"
        if key.lower() not in low:
            raise RegionError(f"no voltage of net {net} (no value {key})")
        out[net] = _finite(key, low[key.lower()])
    return out


def cell_voltages(values: dict, cell, devs: list[Device], prefix: str = "xdut.",
                  port_names: dict | None = None) -> dict:
    """node_voltages for every net the devices touch, ports of `cell` by their bench names."""
    stray = sorted(set(port_names or {}) - set(cell.ports))
    if stray:
        raise RegionError(f"{stray} are no ports of {cell.name} ({cell.ports})")
    return node_voltages(values, {n for d in devs for n in d.nets}, prefix, cell.ports, port_names)


SLOPES = ("body", "n", "n_vsb")
DEFAULT_SLOPE = "body"


def _row(dev: Device, row, slope: str = DEFAULT_SLOPE) -> tuple[float, float, float, float]:
    """(IS per square, n, VT0, n_body) of the fit row for the chosen slope:
    body   n for the gate and the follower's slope n_vsb for the source (douprim.acm, 'The body
           slope'): the fit at VS = 0 and the measured body effect; the check's default
    n      the plain ACM with the fitted n for both
    n_vsb  n_vsb for both."""
    if slope not in SLOPES:
        raise RegionError(f"slope factor {slope!r} is not one of {SLOPES}")
    try:
        is_sq, n, vt0 = row.is_sq_a, row.n_vsb if slope == "n_vsb" else row.n, row.vt0_v
        nb = row.n_vsb if slope in ("body", "n_vsb") else n
    except AttributeError as exc:
        raise RegionError(f"{dev.label}: the fit row has no {exc.name or exc}") from None
    is_sq = _finite(f"{dev.label}: fit IS per square", is_sq)
    n = _finite(f"{dev.label}: fit n", n)
    vt0 = _finite(f"{dev.label}: fit VT0", vt0)
    nb = _finite(f"{dev.label}: fit n_vsb", nb)
    if not (is_sq > 0 and n > 0 and nb > 0):
        raise RegionError(f"{dev.label}: fit row with IS per square {is_sq}, n {n}, n_vsb {nb} "
                          "(all must be positive)")
    return is_sq, n, vt0, nb


def judge(dev: Device, voltages: dict, row, temp_c: float, slope: str = DEFAULT_SLOPE) -> dict:
    """The ACM quantities of one device: bulk-referred vd, vg, vs (after the swap), vds, vp,
    i_f, i_r, vdssat, its ACM current id_a, whether the ends were swapped, and the margin.

    slope: see _row; the default "body" takes the fit's n for the gate and the follower's slope
    n_vsb for the source (the plain ACM's n overstates the body effect; region check document)."""
    v = {}
    for term, net in zip("dgsb", dev.nets):
        if net not in voltages:
            raise RegionError(f"{dev.label}: no voltage of net {net} ({term})")
        v[term] = _finite(f"{dev.label}: v({net})", voltages[net])
    is_sq, n, vt0, nb = _row(dev, row, slope)
    temp_c = _finite("temperature", temp_c)
    sign = 1.0 if dev.kind == "nfet" else -1.0 if dev.kind == "pfet" else None
    if sign is None:
        raise RegionError(f"{dev.label}: kind {dev.kind!r} is neither nfet nor pfet")
    vd, vg, vs = (sign * (v[t] - v["b"]) for t in "dgs")
    swapped = vd < vs
    if swapped:
        vd, vs = vs, vd
    vds = vd - vs
    try:
        pt = acm.phi_t(temp_c)
        vp = vs + pt * acm.forward_v(vg, vs, vt0, n, temp_c, nb)      # the pinch-off voltage VP
        i_f, i_r = acm.normalised(vg, vs, vd, vt0, n, temp_c, nb)
        sat = acm.vdssat(i_f, temp_c)
        id_a = acm.specific_current(is_sq, dev.w, dev.l) * (i_f - i_r)
        if dev.intent == SAT:
            margin = acm.saturation_margin(vds, i_f, temp_c)
        elif dev.intent == TRIODE:
            margin = acm.triode_margin(vds, i_f, temp_c)
        elif dev.intent == OFF:
            margin = vs - vp
        else:
            raise RegionError(f"{dev.label}: unknown intended region {dev.intent!r}")
    except acm.AcmError as exc:
        raise RegionError(f"{dev.label}: {exc}") from None
    return {"vd": vd, "vg": vg, "vs": vs, "vds": vds, "vp": vp, "i_f": i_f, "i_r": i_r,
            "vdssat": sat, "id_a": id_a, "swapped": swapped, "margin": margin}


def details(voltages: dict, devs: list[Device], fit_rows: dict, temp_c: float, slope: str = DEFAULT_SLOPE) -> dict:
    """label -> judge(...) of every device; fit_rows maps each label to its fit row."""
    if not devs:
        raise RegionError("no device to judge")
    out = {}
    for d in devs:
        if d.label not in fit_rows or fit_rows[d.label] is None:
            raise RegionError(f"{d.label}: no fit row ({d.kind}, W {d.unit_w:g} um, L {d.unit_l:g} um)")
        if d.label in out:
            raise RegionError(f"{d.label}: two devices of one name")
        out[d.label] = judge(d, voltages, fit_rows[d.label], temp_c, slope)
    return out


def margins(voltages: dict, devs: list[Device], fit_rows: dict, temp_c: float, slope: str = DEFAULT_SLOPE) -> dict:
    """label -> margin in V (positive: inside the intended region).

    voltages: net -> V; fit_rows: label -> an object with is_sq_a, n, vt0_v (the device's
    kind, grid L and W class at the run's corner); temp_c: the run's temperature."""
    return {k: r["margin"] for k, r in details(voltages, devs, fit_rows, temp_c, slope).items()}


def worst(m: dict) -> tuple[str, float]:
    """The least margin and its device (the first in order on a tie)."""
    if not m:
        raise RegionError("no margin to judge")
    label = min(m, key=lambda k: m[k])
    return label, m[label]


def _fit_module():
    """douprim.fit (load_fit, row_for); the check cannot run without it."""
    try:
        from douprim import fit
    except ImportError as exc:
        raise RegionError(f"no fit loader (douprim.fit): {exc}") from None
    return fit


def load_fit(path: Path | None = None) -> dict:
    """{(corner, device, w_um, l_um): FitRow} from douprim.fit.load_fit (data/acm_fit.csv)."""
    mod = _fit_module()
    try:
        return mod.load_fit(path) if path else mod.load_fit()
    except (OSError, ValueError, KeyError) as exc:
        raise RegionError(f"the fit table cannot be read: {exc}") from None


def grid_l(l: float, grid=None) -> float:
    """The fit grid's length for a unit of length l: l itself when it is a grid length; the
    longest grid length when l is longer (the long-channel ACM: VT0, n and IS per square settle
    with L; the sizer's own rule, so the check judges with the model the design was sized on);
    otherwise there is no row (RegionError)."""
    from douprim.fit import FitError, grid_length
    grid = tuple(_fit_module().GRID_L if grid is None else grid)
    try:
        return grid_length(l, grid)
    except FitError as exc:
        raise RegionError(str(exc)) from None


def fit_rows(fit: dict, corner: str, devs: list[Device], row_for=None, grid=None) -> dict:
    """label -> the fit row of each device at `corner`: douprim.fit.row_for (same L, W class of
    the unit's finger) at the unit's grid length (grid_l)."""
    row_for = row_for or _fit_module().row_for
    out = {}
    for d in devs:
        try:
            out[d.label] = row_for(fit, corner, d.kind, d.unit_w, grid_l(d.unit_l, grid))
        except (KeyError, LookupError, ValueError) as exc:      # douprim.fit.FitError is a ValueError
            raise RegionError(f"{d.label}: no fit row at {corner} for {d.kind} W {d.unit_w:g} L "
                              f"{d.unit_l:g} um: {exc}") from None
    return out


# -- the values file ---------------------------------------------------------------------------
_LINE = re.compile(r"^\s*([A-Za-z_@][\w.@\[\]()#:-]*)\s*=\s*(.*?)\s*$")


def read_values(text: str) -> dict:
    """name -> float of a file of ngspice `name = value` lines (douprim.spice.values). A node
    voltage's line (`v(...) = ...`) whose value is not a number, or a node voltage given twice,
    fails; other lines are left to their own readers."""
    from douprim import spice
    got = spice.values(text)
    seen = set()
    for no, line in enumerate(text.splitlines(), 1):
        m = _LINE.match(line)
        if not m or not m[1].lower().startswith("v("):
            continue
        name = m[1].lower()
        if not spice.values(line):
            raise RegionError(f"line {no}: {line.strip()!r} is not a node voltage ngspice printed as a number")
        if name in seen:
            raise RegionError(f"line {no}: {m[1]} is given twice")
        seen.add(name)
    return got


def judge_file(text: str, corner: str, cell, fit: dict, prefix: str = "xdut.",
               port_names: dict | None = None, temp_c: float | None = None, slope: str = DEFAULT_SLOPE) -> dict:
    """label -> judge(...) for every transistor of `cell` from a values file's text."""
    from douprim import spice
    if temp_c is None:
        known = spice.corners()
        if corner not in known:
            raise RegionError(f"unknown corner {corner!r} (the specification's are {list(known)})")
        temp_c = known[corner]["temp"]
    devs = devices(cell)
    if not devs:
        raise RegionError(f"{cell.name} has no device to judge")
    volts = cell_voltages(read_values(text), cell, devs, prefix, port_names)
    return details(volts, devs, fit_rows(fit, corner, devs), temp_c, slope)


def report_lines(res: dict, devs: list[Device]) -> list[str]:
    by = {d.label: d for d in devs}
    out = []
    for label, r in res.items():
        d = by[label]
        out.append(f"{label:<5} {d.kind} {d.intent:<10} VDS {r['vds']:.3f} V  VDSsat {r['vdssat']:.3f} V  "
                   f"i_f {r['i_f']:.3g}{'  (source/drain swapped)' if r['swapped'] else ''}  "
                   f"margin {r['margin'] * 1e3:+.1f} mV")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", required=True, help="a corner of the specification, e.g. tt")
    ap.add_argument("--values", required=True, type=Path, help="file of ngspice `name = value` lines")
    ap.add_argument("--prefix", default="xdut.", help="the cell's instance path for its inner nets")
    ap.add_argument("--port", action="append", default=[], metavar="PORT=NET",
                    help="a port's net name in the bench where it is not the port's own name")
    ap.add_argument("--design", type=Path, default=None, help="design file (default design/integrator.toml)")
    ap.add_argument("--section", default="core", help="the design file's section of the cell (core, bias)")
    ap.add_argument("--fit", type=Path, default=None, help="fit table (default data/acm_fit.csv)")
    ap.add_argument("--slope", choices=SLOPES, default=DEFAULT_SLOPE,
                    help="body (default: fitted n for the gate, the follower's n_vsb for the source), "
                         "n (the plain ACM) or n_vsb")
    args = ap.parse_args(argv)
    from douprim import cells
    try:
        ports = {}
        for item in args.port:
            name, sep, net = item.partition("=")
            if not sep or not name or not net:
                raise RegionError(f"--port {item!r} is not PORT=NET")
            ports[name] = net
        if not args.values.is_file():
            raise RegionError(f"no values file {args.values}")
        cell = cells.load(args.design or cells.DESIGN, args.section)
        table = load_fit(args.fit)
        res = judge_file(args.values.read_text(), args.corner, cell, table, args.prefix, ports, slope=args.slope)
        label, least = worst({k: r["margin"] for k, r in res.items()})
        lines = report_lines(res, devices(cell))
    except (vdsat.RegionError, cells.DesignError, OSError, ValueError) as exc:
        print(f"douprim.measure.regions: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"worst: {label}")
    print(f"region_margin_mv = {least * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
