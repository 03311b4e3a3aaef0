# ---------------------------------------------------------------------------
# cells.py        cell netlists from the design file
# ---------------------------------------------------------------------------
"""Cells built from primitives, as the sized design file describes them.

`python3 -m douprim.cells` writes cells/<cell>.spice for every cell the design
file sizes; the netlist's header names this generator and its inputs.
"""
from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from douprim import ROOT
from douprim.primitives import KINDS, ParameterError, Primitive
from douprim.primitives.base import template

DESIGN = ROOT / "design" / "integrator.toml"
CELLS = {"core": "cci_core", "bias": "cci_bias"}


class DesignError(ValueError):
    """The design file is missing, unreadable or inconsistent."""


@dataclass(frozen=True)
class Instance:
    primitive: Primitive
    members: list            # [(name, nets), ...]

    @property
    def names(self) -> list[str]:
        return [m[0] for m in self.members]


@dataclass(frozen=True)
class Cell:
    name: str
    ports: list[str]
    instances: list[Instance]
    sizes: dict               # the design file's section, as read

    def nets(self) -> set[str]:
        out = set()
        for inst in self.instances:
            for _, nets in inst.members:
                out.update(nets)
        return out

    def netlist(self, source: str, extra: str = "") -> str:
        """The subcircuit; extra: lines of a bench copy inside it, after the devices."""
        body = "".join(inst.primitive.netlist(inst.members) for inst in self.instances)
        return template("cell.spice.j2").render(cell=self, body=body, source=source, extra=extra)

    def area_um2(self) -> float:
        return sum(i.primitive.area_um2() for i in self.instances if hasattr(i.primitive, "area_um2"))


def _primitive(section: str, index: int, entry: dict) -> Instance:
    return device(entry.get("primitive"), entry.get("params", {}), entry.get("members", []),
                  f"{section}.device[{index}]")


def device(kind, params: dict, members_: list, where: str) -> Instance:
    """One instance of a design file's device table: its primitive (kind, params) and members [name, [nets]]."""
    if kind not in KINDS:
        raise DesignError(f"{where}: primitive {kind!r} is not one of {list(KINDS)}")
    params = dict(params)
    if "ratio" in params:
        params["ratio"] = tuple(params["ratio"])
    try:
        prim = KINDS[kind](**params)
    except TypeError as exc:
        raise DesignError(f"{where}: {exc}") from None
    except ParameterError as exc:
        raise DesignError(f"{where}: {exc}") from None
    members = []
    for m in members_:
        if (not isinstance(m, list) or len(m) != 2 or not isinstance(m[0], str)
                or not isinstance(m[1], list)):
            raise DesignError(f"{where}: member {m!r} is not [name, [nets...]]")
        members.append((m[0], tuple(m[1])))
    return Instance(prim, members)


def load(path: Path = DESIGN, section: str = "core") -> Cell:
    if not path.is_file():
        raise DesignError(f"no design file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise DesignError(f"{path}: {exc}") from None
    if section not in data or section not in CELLS:
        raise DesignError(f"{path} has no [{section}] section of a known cell")
    sec = data[section]
    ports = sec.get("ports")
    if not ports:
        raise DesignError(f"{path} [{section}] lists no ports")
    instances = [_primitive(section, i, e) for i, e in enumerate(sec.get("device", []))]
    cell = Cell(CELLS[section], list(ports), instances, sec)
    names = [n for inst in instances for n in inst.names]
    if len(names) != len(set(names)):
        raise DesignError(f"{path} [{section}]: an instance name is used twice")
    for inst in instances:
        try:
            inst.primitive.netlist(inst.members)
        except ParameterError as exc:
            raise DesignError(f"{path} [{section}] {inst.names}: {exc}") from None
    missing = [p for p in ports if p not in cell.nets()]
    if missing:
        raise DesignError(f"{path} [{section}]: ports {missing} reach no device")
    return cell


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--design", type=Path, default=DESIGN)
    ap.add_argument("--out", type=Path, default=ROOT / "cells")
    args = ap.parse_args(argv)
    try:
        for section, name in CELLS.items():
            cell = load(args.design, section)
            rel = args.design.resolve().relative_to(ROOT) if args.design.resolve().is_relative_to(ROOT) else args.design
            text = cell.netlist(source=str(rel))
            args.out.mkdir(parents=True, exist_ok=True)
            (args.out / f"{name}.spice").write_text(text)
            print(f"wrote {args.out / (name + '.spice')}")
    except DesignError as exc:
        print(f"douprim.cells: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
