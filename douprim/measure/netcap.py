# ---------------------------------------------------------------------------
# netcap.py       wiring capacitance of an extracted netlist, by net and pair
# ---------------------------------------------------------------------------
"""The parasitic capacitance on one net of an extracted netlist (`signoff extract`, Magic's R-C
extraction of a cell: build/extracted/CELL.spice).

In that netlist a net is split into pieces named NET__SUFFIX (the net's name, two underscores, Magic's
place), joined by resistors; the wiring's capacitance is in C elements between pieces of two nets, or
from a piece to another net. total(path, net) is the sum of every C element with one terminal on the
net and the other off it; a C element with both terminals on the net loads nothing and is left out.
The devices' own capacitances (the MOS junctions of ad/as/pd/ps, the MiM) are on their X lines, not
in C elements, so they are not counted here. Fails on a missing or empty file, a C line that cannot be
read, or a net that no C element touches. pairs(path) gives the same C elements summed for each
pair of nets (a coupling, or a net to a supply), in the extraction's own net names.
"""
from __future__ import annotations

import re
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnua]?)(?:[fF])?$")


class NetCapError(ValueError):
    """The netlist is missing, cannot be read, or holds no capacitance on the net."""


def net_of(node: str) -> str:
    """The net a node piece belongs to: its name before the first '__' (the whole name if none)."""
    return node.split("__", 1)[0]


def value(text: str, where: str) -> float:
    m = VALUE.match(text)
    if not m:
        raise NetCapError(f"{where}: {text!r} is not a capacitance")
    return float(m.group(1)) * SCALE[m.group(2)]


def total(path: Path, net: str) -> dict:
    """{'c_f': the sum in F, 'elements': how many C elements it adds}; see the module's docstring."""
    c, n = 0.0, 0
    for _k, a, b, x in _c_lines(path):
        if (a == net) == (b == net):
            continue
        c += x
        n += 1
    if n == 0:
        raise NetCapError(f"{path}: no C element touches net {net}")
    return {"c_f": c, "elements": n}


def _c_lines(path: Path):
    """(line number, net a, net b, value) of every C element; fails as total() does."""
    path = Path(path)
    if not path.is_file():
        raise NetCapError(f"{path}: no extracted netlist")
    lines = path.read_text().splitlines()
    if not any(ln.strip() for ln in lines):
        raise NetCapError(f"{path}: empty")
    for k, ln in enumerate(lines, 1):
        words = ln.split()
        if not words or not words[0][:1].upper() == "C":
            continue
        if len(words) < 4:
            raise NetCapError(f"{path}:{k}: a C element needs two nodes and a value: {ln.strip()!r}")
        yield k, net_of(words[1]), net_of(words[2]), value(words[3], f"{path}:{k}")


def pairs(path: Path) -> dict:
    """(net a, net b) -> {'c_f', 'elements'}, a before b in sorted order, over every C element
    between two nets; one with both ends on one net is left out. Fails on a missing or empty
    file, a garbled C line, or a netlist with no C element between two nets."""
    out = {}
    for _k, a, b, c in _c_lines(path):
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        x = out.setdefault(key, {"c_f": 0.0, "elements": 0})
        x["c_f"] += c
        x["elements"] += 1
    if not out:
        raise NetCapError(f"{path}: no C element between two nets")
    return out
