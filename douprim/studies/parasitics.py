# ---------------------------------------------------------------------------
# parasitics.py   the drawn core's wiring, pair by pair, for the core benches
# ---------------------------------------------------------------------------
"""The drawn core's wiring capacitance from its own extraction, for the core benches and the sizer.

    python3 -m douprim.studies.parasitics      # signoff extract of cci_core; rewrites data/core_parasitics.csv
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

from douprim import ROOT, cells
from douprim.measure import netcap
from douprim.sizer.data import PARASITICS_COLUMNS, SizerError, read_wiring, wiring_totals

CSV = ROOT / "data" / "core_parasitics.csv"
EXTRACTED = ROOT / "build" / "extracted" / "cci_core.spice"
CONFIG = "signoff/integrator.toml"
COLUMNS = PARASITICS_COLUMNS
TIMEOUT_S = 600
COMMAND = "python3 -m douprim.studies.parasitics"
KIT_PREFIX = "sky130_fd_pr__"
RES_MODEL = re.compile(r"^sky130_fd_pr__res_", re.I)
PREFIX = "Cw"                      # the wiring's elements in a bench copy of the core
MATCH_REL = 1e-6                   # a bench copy's wiring against the table


class ParasiticsError(RuntimeError):
    """The extraction failed or cannot be matched to the schematic, or the figures are missing or garbled."""


# -- netlists ---------------------------------------------------------------------------------------
def devices(text: str) -> list[tuple[str, list[str], str]]:
    """(name, terminals, model) of every X line of a netlist: the terminals are the words before the
    kit's model name. Fails on an X line with no kit model."""
    out = []
    for k, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or not words[0][:1].upper() == "X":
            continue
        at = next((i for i, w in enumerate(words) if w.lower().startswith(KIT_PREFIX)), None)
        if at is None or at < 2:
            raise ParasiticsError(f"line {k}: an X line with no kit device: {line.strip()!r}")
        out.append((words[0], words[1:at], words[at]))
    return out


def netlist_nets(text: str) -> set[str]:
    """Every net a device of the netlist touches, by its name there."""
    return {t for _n, terms, _m in devices(text) for t in terms}


def _resistor_edges(devs, name_of) -> dict:
    """net -> the nets one resistor unit away (a unit's first two terminals)."""
    out = {}
    for _n, terms, model in devs:
        if RES_MODEL.match(model):
            a, b = name_of(terms[0]), name_of(terms[1])
            out.setdefault(a, set()).add(b)
            out.setdefault(b, set()).add(a)
    return out


def name_map(extracted: str, schematic: str) -> dict:
    """Each net of the extracted netlist -> its net in the schematic. A net of the same name (case
    aside) is that net. A net Magic named itself (a resistor string's inner node) is the schematic's
    inner node with the same resistor neighbours, found outward from the named ends; a net that
    matches none, or more than one, fails."""
    sch_devs, ext_devs = devices(schematic), devices(extracted)
    sch = {t for _n, terms, _m in sch_devs for t in terms}
    ext = {netcap.net_of(t) for _n, terms, _m in ext_devs for t in terms}
    for line in extracted.splitlines():
        words = line.split()
        if words and words[0][:1].upper() == "C" and len(words) >= 3:
            ext |= {netcap.net_of(words[1]), netcap.net_of(words[2])}
    by_lower = {}
    for s in sch:
        by_lower.setdefault(s.lower(), []).append(s)
    twice = sorted(k for k, v in by_lower.items() if len(v) > 1)
    if twice:
        raise ParasiticsError(f"the schematic has nets that differ only in case: {twice}")
    found = {e: by_lower[e.lower()][0] for e in ext if e.lower() in by_lower}
    s_edges = _resistor_edges(sch_devs, lambda t: t)
    e_edges = _resistor_edges(ext_devs, netcap.net_of)
    free = sch - set(found.values())
    todo = sorted(ext - set(found))
    while todo:
        progress = False
        for e in list(todo):
            near = e_edges.get(e, set())
            known = {found[n] for n in near if n in found}
            if not known:
                continue
            hits = [s for s in free if known <= s_edges.get(s, set()) and len(s_edges.get(s, ())) == len(near)]
            if len(hits) > 1:
                raise ParasiticsError(f"extracted net {e} matches the schematic's {sorted(hits)} alike")
            if hits:
                found[e] = hits[0]
                free.discard(hits[0])
                todo.remove(e)
                progress = True
        if not progress:
            raise ParasiticsError(f"extracted nets {todo} match no net of the schematic")
    return found


# -- the extraction ---------------------------------------------------------------------------------
def extract(out: Path = EXTRACTED, cell=None) -> dict:
    """signoff extract of the drawn core; (net, other) -> {'c_f', 'elements'} by the schematic's
    names, every C element between two nets counted once (netcap.pairs), a before b sorted."""
    cell = cell or cells.load()
    try:
        run = subprocess.run(["signoff", "extract", CONFIG, "cci_core"], cwd=ROOT, capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ParasiticsError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ParasiticsError(f"signoff extract ran past {TIMEOUT_S} s") from None
    if run.returncode != 0:
        raise ParasiticsError(f"signoff extract failed ({run.returncode}): {(run.stderr or run.stdout).strip()[-400:]}")
    return mapped(out, cell)


def mapped(path: Path, cell) -> dict:
    """The pairs of an extracted netlist (netcap.pairs) under the schematic's net names."""
    try:
        raw = netcap.pairs(path)
    except netcap.NetCapError as exc:
        raise ParasiticsError(str(exc)) from None
    names = name_map(Path(path).read_text(), cell.netlist(source="the design file"))
    out = {}
    for (a, b), x in raw.items():
        key = tuple(sorted((names[a], names[b])))
        if key[0] == key[1]:
            continue
        y = out.setdefault(key, {"c_f": 0.0, "elements": 0})
        y["c_f"] += x["c_f"]
        y["elements"] += x["elements"]
    return out


def mim_area() -> float:
    """The drawn core's MiM area, um2 (C1 of the design file)."""
    core = cells.load()
    mims = [i.primitive for i in core.instances if i.names == ["C1"]]
    if len(mims) != 1:
        raise ParasiticsError("the core has no single MiM C1")
    m = mims[0]
    return m.multiplier * m.w * m.l


def text(found: dict, area: float) -> str:
    head = (f"# generated by douprim.studies.parasitics ({COMMAND}, make parasitics); do not edit\n"
            "# wiring capacitance between each pair of nets of cci_core (a net and a supply included) from "
            "`signoff extract signoff/integrator.toml cci_core` (Magic's R-C extraction of build/gds/cci_core.gds): "
            "the sum of its C elements between the two nets (douprim.measure.netcap.pairs), by the schematic's net "
            "names; mim_area_um2: the drawn MiM C1's area. The core benches place each pair as one capacitor in "
            "their copies of the core; the sizer reads the nets' totals (douprim.sizer.data.read_parasitics)\n")
    rows = [",".join(COLUMNS)] + [f"{a},{b},{x['c_f']:.6g},{x['elements']},{area:.6g}"
                                  for (a, b), x in sorted(found.items())]
    return head + "\n".join(rows) + "\n"


# -- the committed table ----------------------------------------------------------------------------
def read(path: Path = CSV) -> dict:
    """(net, other) -> F from the committed table (douprim.sizer.data.read_wiring)."""
    try:
        return {k: x["c_f"] for k, x in read_wiring(path).items()}
    except SizerError as exc:
        raise ParasiticsError(str(exc)) from None


def totals(pairs: dict) -> dict:
    """net -> its whole wiring capacitance, F (every pair it is in)."""
    return wiring_totals(pairs)


def vc_wiring(path: Path = CSV) -> float:
    """The wiring capacitance on vc, F."""
    return totals(read(path))["vc"]


def rejoin(pairs: dict, join: dict) -> dict:
    """The pairs with each net of `join` taken onto the net it names (a copy of the core that lacks a
    node: its wiring goes to the node it merges into); a pair that falls on one net is dropped."""
    out = {}
    for (a, b), c in pairs.items():
        a, b = join.get(a, a), join.get(b, b)
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        out[key] = out.get(key, 0.0) + c
    return out


# -- bench copies of the core ---------------------------------------------------------------------
def wiring_lines(pairs: dict) -> str:
    """One capacitor for each pair, PREFIX-named, a before b."""
    lines = ["* wiring: each pair's capacitance from the core's extraction (data/core_parasitics.csv)"]
    lines += [f"{PREFIX}{k} {a} {b} {c:.9g}" for k, ((a, b), c) in enumerate(sorted(pairs.items()))]
    return "\n".join(lines) + "\n"


def cell_nets(cell, source: str) -> set[str]:
    """Every net of a cell's netlist (its ports and its devices' nets, inner nodes of series groups and
    strings included)."""
    return netlist_nets(cell.netlist(source=source)) | set(cell.ports)


def _own(pairs: dict, cell, source: str) -> None:
    missing = sorted({n for ab in pairs for n in ab} - cell_nets(cell, source))
    if missing:
        raise ParasiticsError(f"the extraction's nets {missing} are no nets of {cell.name}")


def for_copy(cell, source: str, join: dict, pairs: dict | None = None) -> dict:
    """The wiring for a copy of the core that lacks some of the drawn core's nodes: each net of join that
    the copy lacks taken onto the net it names (rejoin); fails when a net of the table is still no net of
    the copy."""
    pairs = read() if pairs is None else pairs
    have = cell_nets(cell, source)
    out = rejoin(pairs, {n: m for n, m in join.items() if n not in have})
    _own(out, cell, source)
    return out


def wired(cell, source: str, pairs: dict | None = None) -> str:
    """The cell's netlist with every pair's wiring inside its subcircuit (a bench copy). Fails when a
    net of the table is no net of the cell."""
    pairs = read() if pairs is None else pairs
    _own(pairs, cell, source)
    text_ = cell.netlist(source=source, extra=wiring_lines(pairs))
    check(text_, pairs)
    return text_


def bench_wiring(text_: str) -> dict:
    """(net, other) -> F of the PREFIX-named capacitors inside the netlist's subcircuits (a line outside
    any .subckt ... .ends is not the core's wiring and is left out)."""
    out = {}
    inside = False
    for k, line in enumerate(text_.splitlines(), 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        elif words and words[0].lower() == ".ends":
            inside = False
        if not inside or not words or not words[0].startswith(PREFIX):
            continue
        if len(words) != 4:
            raise ParasiticsError(f"line {k}: a wiring capacitor needs two nets and a value: {line.strip()!r}")
        try:
            c = float(words[3])
        except ValueError:
            raise ParasiticsError(f"line {k}: {words[3]!r} is not a capacitance") from None
        key = tuple(sorted(words[1:3]))
        out[key] = out.get(key, 0.0) + c
    return out


def check(text_: str, pairs: dict) -> None:
    """Every pair of the table must be in the bench copy with its value: fails naming the nets whose
    wiring is missing or wrong."""
    got = bench_wiring(text_)
    bad = sorted({n for ab, c in pairs.items()
                  if ab not in got or abs(got[ab] - c) > MATCH_REL * abs(c) for n in ab})
    extra = sorted(set(got) - set(pairs))
    if bad:
        raise ParasiticsError(f"the bench's core misses the extracted wiring of nets {bad}")
    if extra:
        raise ParasiticsError(f"the bench's core has wiring the extraction does not: {extra}")


def main(argv=None) -> int:
    try:
        found = extract()
        area = mim_area()
    except (ParasiticsError, cells.DesignError) as exc:
        print(f"douprim.studies.parasitics: {exc}", file=sys.stderr)
        return 1
    CSV.write_text(text(found, area))
    for net, c in sorted(totals({k: x["c_f"] for k, x in found.items()}).items()):
        print(f"{net}: {c * 1e15:.1f} fF")
    print(f"wrote {CSV}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
