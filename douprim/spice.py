"""Our own ngspice runs: the corner header, one run in its own folder, and the values it printed.

The corners are the locked specification's ([[corner]] of signoff/integrator.limits.toml).
Transistor corners come from the kit's combined library section of the process; the kit
pairs its resistor/capacitor corners only with typical transistors, so for a corner with
res/cap low or high the section's nominal passive files are replaced by that corner's.
Every run is one thread (set num_threads=1). A run fails (SimError) on a non-zero exit,
an ngspice error line, a time-out or a value that was asked for and not printed.
"""
from __future__ import annotations

import re
import subprocess
import tomllib
from pathlib import Path

from douprim import ROOT, pdk

LIMITS = ROOT / "signoff" / "integrator.limits.toml"


class SimError(RuntimeError):
    """An ngspice run that failed or did not print what was asked."""


def corners(path: Path = LIMITS) -> dict:
    """name -> {process, vdd, temp, res, cap} of the locked specification."""
    data = tomllib.loads(path.read_text())
    out = {}
    for c in data.get("corner", []):
        out[c["name"]] = {"process": c["process"], "vdd": float(c["vdd"]), "temp": float(c["temp"]),
                          "res": c.get("res", "typ"), "cap": c.get("cap", "typ")}
    if not out:
        raise SimError(f"{path} lists no corner")
    return out


def _section(lib: Path, name: str) -> list[str]:
    text = lib.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SimError(f"{lib} has no section {name}")
    lines = []
    for line in match[1].splitlines():
        words = [w.strip("\"'") for w in line.split()]
        if line.startswith(".include "):
            lines.append(f".include {lib.parent / words[1]}")
        elif line.startswith(".lib "):
            lines += _section(lib.parent / words[1], words[2])
        elif line.startswith("."):
            lines.append(line)
    return lines


def header(corner: dict, mismatch: bool = False) -> str:
    """Model cards, temperature and vdd of one corner, as lines of a deck."""
    lib = pdk.model_lib()
    lines = _section(lib, corner["process"] + ("_mm" if mismatch else ""))
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if (res == "typ") != (cap == "typ"):
        raise SimError(f"corner res={res} cap={cap}: the kit moves resistors and capacitors together")
    if res != "typ":
        text = "\n".join(lines)
        if "res_nom" not in text:
            raise SimError(f"section {corner['process']} names no nominal passive corner to replace")
        text = (text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
                .replace("res_typical__cap_typical", f"res_{res}__cap_{cap}"))
        lines = text.split("\n")
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return "\n".join(lines) + "\n"


_VALUE = re.compile(r"^\s*([A-Za-z_@][\w.@\[\]()#:-]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_ERROR = re.compile(r"^[ \t]*(Error|error:|ERROR)|Error on line|no such vector|is not available|"
                    r"circuit not parsed|singular matrix|Timestep too small|doAnalyses: .*failed", re.M)


def values(text: str) -> dict:
    """name -> float of every 'name = number' line ngspice printed (names lower-cased)."""
    out = {}
    for line in text.splitlines():
        m = _VALUE.match(line)
        if m:
            out[m[1].lower()] = float(m[2])
    return out


def run(deck: str, folder: Path, want: list[str] = (), timeout: int = 600) -> dict:
    """Write deck.sp into folder, run ngspice there, return its printed values.

    Fails on a non-zero exit, an error line, a time-out, or a wanted value not printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"ngspice in {folder} ran past {timeout} s") from None
    out = proc.stdout + proc.stderr
    (folder / "run.log").write_text(out)
    if proc.returncode != 0:
        raise SimError(f"ngspice exited {proc.returncode} in {folder}; see run.log")
    bad = _ERROR.search(out)
    if bad:
        start = out.rfind("\n", 0, bad.end()) + 1
        line = out[start:].splitlines()[0]
        raise SimError(f"ngspice reported an error in {folder}: {line.strip()}")
    got = values(out)
    missing = [w for w in want if w.lower() not in got]
    if missing:
        raise SimError(f"ngspice in {folder} printed no value for {missing[:5]}")
    return got
