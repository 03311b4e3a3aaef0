"""Layout of a cell with Magic: `python3 -m douprim.layout cci_core`.

Writes build/mag/<cell>_driver.tcl, which sources douprim/magic/*.tcl, draws each
primitive of the design file with the call its dataclass gives (`.magic()`), and
assembles them with douprim/magic/<cell>.tcl (guard rings are drawn there, around what
they enclose). Runs Magic on it in build/mag/, which writes build/mag/*.mag and
build/gds/<cell>.gds. Fails with a message, and exit status 1, when Magic is missing,
reports a Tcl error (or anything else on stderr, where its device generators report a
failed drawing), or writes no GDS; and, before Magic runs, when the design asks for
something that cannot be drawn (see `check_bulks` and `pin_nets`).

Options: `--design FILE` draws another design file (a copy with other sizes), `--out DIR`
writes DIR/mag and DIR/gds instead of build/mag and build/gds (a run folder of its own).
"""
from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from douprim import ROOT, pdk
from douprim.cells import CELLS, DESIGN, Cell, DesignError, Instance, load
from douprim.primitives import GuardRing, MimArray, Mirror, Pair, ResistorString
from douprim.primitives.base import MosPrimitive

MAGIC_DIR = ROOT / "douprim" / "magic"
MAG = ROOT / "build" / "mag"
GDS = ROOT / "build" / "gds"
TIMEOUT_S = 900
DONE = "DOUPRIM-DONE"


class LayoutError(RuntimeError):
    """Magic is missing, failed, or wrote no layout."""


def pin_nets(inst: Instance) -> dict:
    """Net of each pin that the primitive's Magic generator draws (douprim/magic/*.tcl):
    d<i> g<i> s<i> of member i for a MOS primitive (a mirror: g0 and s0 shared, d<i> of
    its outputs), top0 and bottom0 for a MiM, ring0 for a guard ring.

    A resistor string has one pin for each node of the string, not two for each member:
    n0 its start (member 0's first net), n<k> the node where member k-1 ends and member k
    begins, n<M> the end of the last member. The members must follow one another (member
    k's first net is member k-1's second), as the string is drawn; otherwise LayoutError.

    Bulks and resistor bodies are not pins: the substrate and the n-wells' rings carry
    them (`check_bulks`)."""
    prim, members = inst.primitive, inst.members
    if isinstance(prim, GuardRing):
        return {"ring0": members[0][1][0]}
    if isinstance(prim, ResistorString):
        out = {"n0": members[0][1][0]}
        for k, (name, (a, b, _)) in enumerate(members):
            if k and a != members[k - 1][1][1]:
                raise LayoutError(f"resistor string {inst.names[0]}: {name} starts on net {a}, but "
                                  f"{members[k - 1][0]} ends on {members[k - 1][1][1]}; the members "
                                  "of one string follow one another")
            out[f"n{k + 1}"] = b
        return out
    if isinstance(prim, MimArray):
        top, bottom = members[0][1]
        return {"top0": top, "bottom0": bottom}
    if isinstance(prim, Mirror):
        _, g, s, _ = members[0][1]
        return {"g0": g, "s0": s, **{f"d{i}": nets[0] for i, (_, nets) in enumerate(members) if i}}
    out = {}
    for i, (_, (d, g, s, _)) in enumerate(members):
        out.update({f"d{i}": d, f"g{i}": g, f"s{i}": s})
    return out


def check_bulks(cell: Cell) -> dict:
    """What the layout can give each device's bulk or body, checked before Magic runs.

    The cell has one substrate, tied by its p-tap ring(s), all on one net: every nfet
    bulk and every resistor body must be on that net. A pfet primitive is one row in one
    n-well, so its members share one bulk net, and an n-tap ring on that net must be
    there to enclose it. Returns, by the first member's name of each MOS primitive,
    ("well", net) for pfets and ("substrate", net) for nfets; raises LayoutError naming
    the device otherwise."""
    rings = {"ptap": set(), "ntap": set()}
    for inst in cell.instances:
        if isinstance(inst.primitive, GuardRing):
            rings[inst.primitive.kind].add(inst.members[0][1][0])
    if len(rings["ptap"]) != 1:
        raise LayoutError(f"{cell.name}: the substrate needs one p-tap ring net, the design has "
                          f"{sorted(rings['ptap']) or 'none'}")
    (sub,) = rings["ptap"]
    wells = {}
    for inst in cell.instances:
        prim = inst.primitive
        if isinstance(prim, ResistorString):
            for name, (_, _, body) in inst.members:
                if body != sub:
                    raise LayoutError(f"{name}: the body of a poly resistor is the substrate, "
                                      f"net {sub}, not {body}")
        elif isinstance(prim, MosPrimitive):
            bulks = {nets[3] for _, nets in inst.members}
            if prim.kind == "nfet":
                if bulks != {sub}:
                    raise LayoutError(f"{inst.names}: an nfet's bulk is the substrate, net {sub}, "
                                      f"not {sorted(bulks - {sub})}")
                wells[inst.names[0]] = ("substrate", sub)
            if prim.kind == "pfet":
                if len(bulks) != 1:
                    raise LayoutError(f"{inst.names}: one row of pfets sits in one n-well, but "
                                      f"the bulks are {sorted(bulks)}")
                (well,) = bulks
                if well not in rings["ntap"]:
                    raise LayoutError(f"{inst.names}: no n-tap ring on net {well} to enclose "
                                      "their n-well")
                wells[inst.names[0]] = ("well", well)
    return wells


def _tcl_list(items) -> str:
    for item in items:
        if not re.fullmatch(r"[A-Za-z0-9_]+", item):
            raise LayoutError(f"net or pin name {item!r} is not a plain name")
    return "{" + " ".join(items) + "}"


def driver(cell: Cell, gds: Path) -> str:
    """The Tcl that Magic runs to draw `cell` and write `gds`."""
    lines = [f"# {cell.name}: written by douprim.layout from the design file; do not edit.",
             "if {[catch {"]
    for tcl in ["common.tcl", *sorted(p.name for p in MAGIC_DIR.glob("*.tcl") if p.name != "common.tcl")]:
        lines.append(f"    source {{{MAGIC_DIR / tcl}}}")
    lines += ["    douprim::setup", "    set design [dict create]"]
    wells = check_bulks(cell)
    for inst in cell.instances:
        key = inst.names[0]
        sub = f"{cell.name}_{key.lower()}"
        nets = _tcl_list([x for kv in pin_nets(inst).items() for x in kv])
        call = inst.primitive.magic(sub)
        if isinstance(inst.primitive, GuardRing):
            params = call.split(" ", 2)[2]      # the call's "[dict create ...]"
            lines.append(f"    dict set design {key} [dict create call {{{call}}} params {params} "
                         f"nets {nets} kind {inst.primitive.kind}]")
        else:
            well = f" {wells[key][0]} {_tcl_list([wells[key][1]])}" if key in wells else ""
            lines.append(f"    dict set design {key} [dict create cell {sub} nets {nets}{well} "
                         f"drawn [{call}]]")
    lines.append(f"    douprim::{cell.name} {cell.name} $design {_tcl_list(cell.ports)}")
    for inst in cell.instances:
        if isinstance(inst.primitive, (Pair, Mirror)):
            key = inst.names[0]
            lines.append(f'    puts "DOUPRIM-ORDER {key} [dict get $design {key} drawn order]"')
    lines += ['    writeall force {*}[lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]',
              f"    gds write {{{gds}}}",
              "} err]} {",
              '    puts stderr "DOUPRIM-ERROR: $::errorInfo"',
              "    exit 1",
              "}",
              f'puts "{DONE}"',
              "quit -noprompt", ""]
    return "\n".join(lines)


def _check_orders(cell: Cell, stdout: str):
    """The Tcl generators' unit order must be the primitives' own (.order())."""
    drawn = dict(re.findall(r"^DOUPRIM-ORDER (\S+) (.*)$", stdout, re.M))
    for inst in cell.instances:
        if isinstance(inst.primitive, (Pair, Mirror)):
            want = inst.primitive.order()
            want = want if isinstance(want, str) else " ".join(map(str, want))
            got = drawn.get(inst.names[0])
            if got != want:
                raise LayoutError(f"{inst.names[0]}: Magic drew the units in order {got!r}, "
                                  f"the primitive's order is {want!r}")


def build(name: str, design: Path = DESIGN, out: Path | None = None) -> Path:
    """Draws cell `name` of `design`; writes <out>/mag and <out>/gds (default build/mag
    and build/gds) and returns the GDS file."""
    if name not in CELLS.values():
        raise LayoutError(f"no cell {name!r}: the design file sizes {sorted(CELLS.values())}")
    if not (MAGIC_DIR / f"{name}.tcl").is_file():
        raise LayoutError(f"no assembly douprim/magic/{name}.tcl")
    section = next(k for k, v in CELLS.items() if v == name)
    cell = load(design, section=section)
    # absolute: Magic runs in mag_dir and is handed the GDS path
    out = None if out is None else Path(out).resolve()
    mag_dir, gds_dir = (MAG, GDS) if out is None else (out / "mag", out / "gds")
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("Magic is not installed (no 'magic' on PATH)")
    rc = pdk.magicrc()
    mag_dir.mkdir(parents=True, exist_ok=True)
    gds_dir.mkdir(parents=True, exist_ok=True)
    for old in mag_dir.glob("*.mag"):
        old.unlink()
    gds = gds_dir / f"{name}.gds"
    gds.unlink(missing_ok=True)
    script = mag_dir / f"{name}_driver.tcl"
    script.write_text(driver(cell, gds))
    try:
        run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                             cwd=mag_dir, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LayoutError(f"Magic took over {TIMEOUT_S} s on {script}") from None
    (mag_dir / f"{name}.log").write_text(run.stdout + run.stderr)
    # Magic's generators report a failed drawing on stderr and go on, so any line
    # there fails the layout, as a Tcl error (exit 1) or a missing end mark does.
    errors = [line for line in run.stderr.splitlines() if line.strip()]
    if run.returncode != 0 or DONE not in run.stdout or errors:
        raise LayoutError(f"Magic failed on {script} (exit {run.returncode}; log "
                          f"{mag_dir / (name + '.log')}):\n"
                          + "\n".join((errors or run.stdout.splitlines())[-15:]))
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"Magic wrote no {gds}")
    _check_orders(cell, run.stdout)
    return gds


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell", help="cell to draw, e.g. cci_core")
    ap.add_argument("--design", type=Path, default=DESIGN, help="design file (default: %(default)s)")
    ap.add_argument("--out", type=Path, default=None,
                    help="folder for mag/ and gds/ (default: build/)")
    args = ap.parse_args(argv)
    try:
        gds = build(args.cell, args.design, args.out)
    except (LayoutError, DesignError, pdk.PdkError) as exc:
        print(f"douprim.layout: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {gds.relative_to(ROOT) if gds.resolve().is_relative_to(ROOT) else gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
