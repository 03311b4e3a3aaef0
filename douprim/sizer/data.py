# ---------------------------------------------------------------------------
# data.py         the sizer's readers of committed data
# ---------------------------------------------------------------------------
"""The sizer's readers of the committed data: the specification (spec/table.csv), the measured
mismatch (data/avt_tt_mm.csv, douprim.avt), the simulated K calibration (data/k_calibration.csv,
douprim.studies.core_on_bias), the ACM fit and the kit's values per corner (douprim.fit), and the
choice tables of the design file (design/integrator.toml). Every reader fails with SizerError on a
missing or garbled input."""
from __future__ import annotations

import csv
import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from douprim import ROOT, spice
from douprim import fit as fitmod

SPEC = ROOT / "spec" / "table.csv"
DESIGN = ROOT / "design" / "integrator.toml"
AVT_CSV = ROOT / "data" / "avt_tt_mm.csv"
PARASITICS_CSV = ROOT / "data" / "core_parasitics.csv"   # the drawn core's wiring per net (douprim.studies.parasitics)
PARASITICS_COLUMNS = ["net", "other", "c_f", "elements", "mim_area_um2"]
KCAL_CSV = ROOT / "data" / "k_calibration.csv"   # K_core simulated over the sizer's, per corner (core AC study)
COMP_TOML = ROOT / "data" / "follower_comp.toml"  # the follower loops' compensation (douprim.studies.follower_comp)
COMP_SIZES = {"cc": 2, "rz": 2, "cs": 3, "cb": 2}  # part -> how many numbers: (w, l) um, (units, l) um, (w, l, units)


class SizerError(RuntimeError):
    """A missing or garbled input, or no design that meets the sizer's conditions."""


# -- inputs -------------------------------------------------------------------------------------
@dataclass(frozen=True)
class SpecRow:
    row: str
    cls: str
    lo: float | None
    hi: float | None
    unit: str


def read_spec(path: Path = SPEC) -> dict:
    """row -> SpecRow of spec/table.csv; fails on a missing file, column or row the sizer uses."""
    path = Path(path)
    if not path.is_file():
        raise SizerError(f"no specification table {path}")
    with path.open() as fh:
        rows = list(csv.DictReader(fh))
    need_cols = {"row", "class", "min", "max", "unit"}
    if not rows or not need_cols <= set(rows[0]):
        raise SizerError(f"{path}: columns {sorted(need_cols)} are needed")
    out = {}
    for r in rows:
        def num(s):
            s = (s or "").strip()
            if not s:
                return None
            try:
                x = float(s)
            except ValueError:
                raise SizerError(f"{path}: row {r['row']}: {s!r} is not a number") from None
            if not math.isfinite(x):
                raise SizerError(f"{path}: row {r['row']}: {s!r} is not finite")
            return x
        out[r["row"]] = SpecRow(r["row"], r["class"], num(r["min"]), num(r["max"]), r["unit"])
    for name, bound in (("fu", "both"), ("im3", "hi"), ("offset", "hi"), ("idd", "hi"), ("regions", "lo")):
        if name not in out:
            raise SizerError(f"{path}: the sizer needs row {name!r}")
        r = out[name]
        if (bound in ("both", "lo") and r.lo is None) or (bound in ("both", "hi") and r.hi is None):
            raise SizerError(f"{path}: row {name!r} lacks its bound")
    return out


AVT_COLUMNS = ["device", "w_um", "l_um", "pairs", "sigma_dvgs_mv", "avt_mv_um", "seeds"]
NARROW_W = 1.0                 # um: a device this narrow or narrower takes the narrow A_VT (nfet width factor)


def _rows(path: Path, columns: list[str], missing: str) -> list[dict]:
    """The rows of a generated table (douprim.fit.read_table); SizerError with `missing` when the
    file is not there, with the reader's message when it is garbled."""
    if not Path(path).is_file():
        raise SizerError(missing)
    try:
        return fitmod.read_table(path, columns)
    except fitmod.FitError as exc:
        raise SizerError(str(exc)) from None


def read_avt(path: Path = AVT_CSV) -> dict:
    """(device, 'narrow' | 'wide') -> A_VT in mV um, the largest over the measured sizes of that
    width class (W <= NARROW_W is narrow)."""
    path = Path(path)
    rows = _rows(path, AVT_COLUMNS, f"no mismatch fixture {path} (python3 -m douprim.avt writes it)")
    out: dict = {}
    for r in rows:
        try:
            a = float(r["avt_mv_um"])
            pairs = int(r["pairs"])
        except (TypeError, ValueError):
            raise SizerError(f"{path}: {r.get('device')}: a value is not a number") from None
        if not (math.isfinite(a) and a > 0 and pairs > 0):
            raise SizerError(f"{path}: {r['device']}: A_VT {a} or pairs {pairs} is not physical")
        try:
            cls = "narrow" if float(r["w_um"]) <= NARROW_W else "wide"
        except ValueError:
            raise SizerError(f"{path}: {r['device']}: w_um {r['w_um']!r} is not a number") from None
        key = (r["device"], cls)
        out[key] = max(out.get(key, 0.0), a)
    for kind in ("nfet", "pfet"):
        for cls in ("narrow", "wide"):
            if (kind, cls) not in out:
                raise SizerError(f"{path}: no A_VT for a {cls} {kind}")
    return out


@dataclass(frozen=True)
class Data:
    """Everything the sizer reads, loaded once."""
    spec: dict
    corners: dict          # name -> {process, vdd, temp, res, cap}
    fit: dict              # douprim.fit.load_fit
    kit: dict              # douprim.fit.load_kit
    avt: dict              # kind -> mV um
    kcal: dict | None = None   # corner -> K_core simulated over the sizer's (read_kcal); the bias stage's


def load(spec: Path = SPEC, fit_csv: Path = fitmod.FIT_CSV, kit_csv: Path = fitmod.KIT_CSV,
         avt_csv: Path = AVT_CSV, kcal_csv: Path | None = KCAL_CSV) -> Data:
    """Every input of the sizer; kcal_csv=None leaves the K calibration out (the core AC study, which
    writes it, reads the sizer's own predictions so)."""
    try:
        corners = spice.corners()
        return Data(read_spec(spec), corners, fitmod.load_fit(fit_csv, corners),
                    fitmod.load_kit(kit_csv, corners), read_avt(avt_csv),
                    read_kcal(kcal_csv, corners) if kcal_csv is not None else None)
    except fitmod.FitError as exc:
        raise SizerError(str(exc)) from None


KCAL_COLUMNS = ["corner", "k_sim_per_s", "k_sizer_per_s", "ratio"]
KCAL_RANGE = (0.5, 1.5)        # a ratio outside this is a broken run or table, not a model error


def read_wiring(path: Path = PARASITICS_CSV) -> dict:
    """(net, other) -> {c_f, elements, mim_area_um2}: the drawn core's wiring capacitance between each pair
    of nets from its own extraction (douprim.studies.parasitics writes the table), and the MiM area of
    the design that was drawn. Fails on a missing file, a pair twice or of one net, a missing vc, or a
    value that is not a positive number."""
    path = Path(path)
    rows = _rows(path, PARASITICS_COLUMNS, f"no parasitics table {path} (python3 -m douprim.studies.parasitics writes it)")
    out = {}
    for r in rows:
        where = f"{path}: {r.get('net')}-{r.get('other')}"
        try:
            x = {"c_f": float(r["c_f"]), "elements": int(r["elements"]), "mim_area_um2": float(r["mim_area_um2"])}
        except (TypeError, ValueError):
            raise SizerError(f"{where}: a value is not a number") from None
        if not all(math.isfinite(v) and v > 0 for v in x.values()):
            raise SizerError(f"{where}: {x} is not positive")
        if not r["net"] or not r["other"] or r["net"] == r["other"]:
            raise SizerError(f"{where}: a pair needs two nets")
        key = tuple(sorted((r["net"], r["other"])))
        if key in out:
            raise SizerError(f"{path}: pair {key} twice")
        out[key] = x
    if not any("vc" in k for k in out):
        raise SizerError(f"{path}: no row for vc")
    return out


def wiring_totals(pairs: dict) -> dict:
    """net -> its whole wiring capacitance, F, over every pair it is in (a pair's value a number, or a
    read_wiring row)."""
    out = {}
    for (a, b), x in pairs.items():
        c = x["c_f"] if isinstance(x, dict) else x
        for n in (a, b):
            out[n] = out.get(n, 0.0) + c
    return out


def read_parasitics(path: Path = PARASITICS_CSV) -> dict:
    """net -> {c_f, elements, mim_area_um2}: each net's whole wiring capacitance over its pairs (read_wiring),
    the number of extracted elements in them, and the drawn MiM's area."""
    pairs = read_wiring(path)
    out = {}
    for (a, b), x in pairs.items():
        for n in (a, b):
            y = out.setdefault(n, {"c_f": 0.0, "elements": 0, "mim_area_um2": x["mim_area_um2"]})
            y["c_f"] += x["c_f"]
            y["elements"] += x["elements"]
    return out


def read_kcal(path: Path = KCAL_CSV, corners=None) -> dict:
    """corner -> K_core simulated (the two cores on the bias cell, their AC unity crossing) over the
    sizer's K_core at the same corner (douprim.studies.core_ac writes the table). The bias
    stage multiplies the sizer's f_u by it: where the plan and the simulation disagree, the
    simulation decides (design review, finding P6). Fails on a missing file, a missing corner, or a
    ratio that is not a number within KCAL_RANGE."""
    corners = list(corners or spice.corners())
    path = Path(path)
    rows = _rows(path, KCAL_COLUMNS, f"no K calibration {path} (python3 -m douprim.studies.core_ac writes it)")
    out = {}
    for r in rows:
        try:
            x = float(r["ratio"])
        except ValueError:
            raise SizerError(f"{path}: {r['corner']}: ratio {r['ratio']!r} is not a number") from None
        if not (math.isfinite(x) and KCAL_RANGE[0] <= x <= KCAL_RANGE[1]):
            raise SizerError(f"{path}: {r['corner']}: ratio {x} is outside {KCAL_RANGE}")
        if r["corner"] in out:
            raise SizerError(f"{path}: corner {r['corner']} twice")
        out[r["corner"]] = x
    missing = [c for c in corners if c not in out]
    if missing:
        raise SizerError(f"{path}: no ratio for {missing}")
    return out


def read_compensation(path: Path = COMP_TOML) -> dict:
    """The follower loops' compensation the study chose: {name, ib1, isnk (A), cc, rz, cs, cb, shunt_units},
    a part absent from the file None. Fails on a missing or garbled file, an unknown key, a part of the
    wrong length or a value that is not a positive number."""
    path = Path(path)
    if not path.is_file():
        raise SizerError(f"no compensation {path} (python3 -m douprim.studies.follower_comp writes it)")
    try:
        t = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise SizerError(f"{path}: {exc}") from None
    known = {"name", "ib1_ua", "isnk_ua", "shunt_units", *COMP_SIZES}
    unknown = sorted(set(t) - known)
    if unknown:
        raise SizerError(f"{path}: unknown keys {unknown}")
    for k in ("name", "ib1_ua", "isnk_ua"):
        if k not in t:
            raise SizerError(f"{path}: no {k}")

    def positive(what, x):
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not (math.isfinite(x) and x > 0):
            raise SizerError(f"{path}: {what} = {x!r} is not a positive number")
        return x
    if not isinstance(t["name"], str) or not t["name"]:
        raise SizerError(f"{path}: name = {t['name']!r} is not a form's name")
    out = {"name": t["name"], "ib1": positive("ib1_ua", t["ib1_ua"]) * 1e-6,
           "isnk": positive("isnk_ua", t["isnk_ua"]) * 1e-6, "shunt_units": None}
    if "shunt_units" in t:
        n = t["shunt_units"]
        if isinstance(n, bool) or not isinstance(n, int) or n < 1:
            raise SizerError(f"{path}: shunt_units = {n!r} is not a whole number of at least 1")
        out["shunt_units"] = n
    for part, size in COMP_SIZES.items():
        x = t.get(part)
        if x is None:
            out[part] = None
            continue
        if not isinstance(x, list) or len(x) not in (2, size):
            raise SizerError(f"{path}: {part} = {x!r} is not a list of {size if size == 2 else '2 or 3'} numbers")
        out[part] = tuple(positive(f"{part}[{k}]", v) for k, v in enumerate(x))
        counts = [0] if part == "rz" else [2] if part == "cs" and len(x) == 3 else []
        for k in counts:
            if x[k] != int(x[k]):
                raise SizerError(f"{path}: {part}[{k}] = {x[k]!r} is a count of units, not a whole number")
    if out["rz"] is not None and out["cc"] is None:
        raise SizerError(f"{path}: a nulling resistor (rz) with no Miller MiM (cc)")
    return out


def window(spec) -> tuple[float, float]:
    """Row fu's window, Hz."""
    fu = spec["fu"]
    return fu.lo * 1e3, fu.hi * 1e3


def read_table(path: Path, name: str, cls) -> dict:
    """The [name] table of a design file, its keys exactly cls's fields; SizerError otherwise (its
    writer is douprim.sizer.writers.table_toml)."""
    try:
        t = tomllib.loads(Path(path).read_text())[name]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as exc:
        raise SizerError(f"{path}: no readable [{name}] table ({exc})") from None
    names = {f.name for f in fields(cls)}
    if set(t) != names:
        raise SizerError(f"{path}: [{name}] keys {sorted(t)} are not {cls.__name__}'s {sorted(names)}")
    return dict(t)
