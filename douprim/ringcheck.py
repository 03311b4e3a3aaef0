"""A first small guard-ring check (KLayout Python): the cell has a closed, contacted p-tap
ring that encloses every transistor diffusion and every MiM capacitor of the cell.

The full ring rule script (rules/guard_ring.py, every core its own ring) comes with the
layout issues; this check holds the first cell to the part of it that a ring must be.

    python3 -m douprim.ringcheck build/gds/cci_core.gds cci_core

A ring is one merged polygon of p-tap (tap 65/44 outside n-well 64/20) with a hole; it is
contacted when licon (66/44) lies on it on each of its four sides. The devices are the
cell's diffusion (65/20) and MiM top plates (capm 89/44); each must lie inside the hole.
Exit status 0 when the ring holds, 1 with the reason when it does not or when the check
cannot run (missing file, cell or layer).
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

TAP, DIFF, NWELL, LICON, CAPM = (65, 44), (65, 20), (64, 20), (66, 44), (89, 44)


class RingError(RuntimeError):
    """The check cannot run, or the ring does not hold."""


def _region(layout, top, layer) -> kdb.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def check(gds: Path, cell: str) -> str:
    """Returns a one-line summary when the ring holds; raises RingError otherwise."""
    gds = Path(gds)
    if not gds.is_file():
        raise RingError(f"no layout file {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        raise RingError(f"{gds} cannot be read: {exc}") from None
    if not layout.has_cell(cell):
        raise RingError(f"{gds} has no cell {cell}")
    top = layout.cell(cell)
    ptap = (_region(layout, top, TAP) - _region(layout, top, NWELL)).merged()
    if ptap.is_empty():
        raise RingError(f"{cell} has no p-tap (tap outside n-well)")
    devices = _region(layout, top, DIFF) + _region(layout, top, CAPM)
    devices = devices.merged()
    if devices.is_empty():
        raise RingError(f"{cell} has no device (diffusion or MiM) to enclose")
    licon = _region(layout, top, LICON)
    for poly in ptap.each():
        if poly.holes() == 0:
            continue
        hole = kdb.Region()
        for h in range(poly.holes()):
            hole += kdb.Region(kdb.Polygon([p for p in poly.each_point_hole(h)]))
        outside = devices - hole
        if not outside.is_empty():
            continue
        ring = kdb.Region(poly)
        box = poly.bbox()
        # contacts on each side: licon on the ring within a quarter of the span of each edge
        w, h = box.width(), box.height()
        sides = {
            "left": kdb.Box(box.left, box.bottom, box.left + w // 4, box.top),
            "right": kdb.Box(box.right - w // 4, box.bottom, box.right, box.top),
            "bottom": kdb.Box(box.left, box.bottom, box.right, box.bottom + h // 4),
            "top": kdb.Box(box.left, box.top - h // 4, box.right, box.top),
        }
        on_ring = licon & ring
        bare = [s for s, b in sides.items() if (on_ring & kdb.Region(b)).is_empty()]
        if bare:
            raise RingError(f"{cell}: the p-tap ring around the devices has no contact on its "
                            f"{', '.join(bare)} side")
        dbu = layout.dbu
        return (f"{cell}: closed p-tap ring {w * dbu:.2f} x {h * dbu:.2f} um encloses "
                f"{devices.count()} device shapes; {on_ring.count()} contacts on it")
    raise RingError(f"{cell}: no closed p-tap ring encloses all of its devices")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m douprim.ringcheck LAYOUT.gds CELL", file=sys.stderr)
        return 2
    try:
        print(check(Path(argv[0]), argv[1]))
    except RingError as exc:
        print(f"ring check: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
