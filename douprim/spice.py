# ---------------------------------------------------------------------------
# spice.py        ngspice decks, corners and runs
# ---------------------------------------------------------------------------
"""Our own ngspice runs: the corner header, one run in its own folder, and the values it printed.

The corners are the locked specification's ([[corner]] of signoff/integrator.limits.toml).
Transistor corners come from the kit's combined library section of the process; the kit
pairs its resistor/capacitor corners only with typical transistors, so for a corner with
res/cap low or high the section's nominal passive files are replaced by that corner's.
Every run is one thread (set num_threads=1). A run fails (SimError) on a non-zero exit,
an ngspice error line, a time-out or a value that was asked for and not printed.

The card's xhigh_po temperature coefficient (architecture, section 2.3; design review R2): the
kit's res_xhigh_po body is a voltage-dependent resistor, and ngspice applies neither tc1 nor tc2
of its `.model resbody` line. Every header this module writes restores them: it sets the sheet
resistance sw_sky130_fd_pr__res_xhigh_po_rs to the corner's value times the card's
1 + tc1 (T - tnom) + tc2 (T - tnom)^2 at the header's own .temp, tc1 = a + b Rs read from the card,
and names this in comment lines. The body scales with Rs, so the body follows the card's law; the
heads keep the TC ngspice gives them. The override is valid at the header's temperature only: a
deck that sweeps temperature (.dc temp, .step) would not follow it, so our decks run one
temperature each. The line keeps the kit's own form (its Monte Carlo term after the braces):
ngspice handles a parameter with a GAUSS term in a later pass, in which the last definition wins,
while a plain `.param` written after the kit's line is ignored (tried on ngspice 45).
"""
from __future__ import annotations

import math
import re
import subprocess
import tomllib
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from douprim import ROOT, pdk

LIMITS = ROOT / "signoff" / "integrator.limits.toml"


class SimError(RuntimeError):
    """An ngspice run that failed or did not print what was asked."""


def bench_template(name: str):
    """The Jinja2 template of one of the project's ngspice decks (benches/NAME)."""
    env = Environment(loader=FileSystemLoader(str(ROOT / "benches")), undefined=StrictUndefined,
                      trim_blocks=True, lstrip_blocks=True)
    return env.get_template(name)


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


def base(name: str) -> str:
    """The locked corner a corner name stands on: NAME of NAME@VDD (a supply crossing), else the name."""
    return name.split("@", 1)[0]


def corner(name: str, path: Path = LIMITS) -> dict:
    """One corner's values: a locked corner by its name, or a supply crossing NAME@VDD (the locked
    corner NAME with vdd in V). Fails on an unknown corner or a garbled supply."""
    table = corners(path)
    if base(name) not in table:
        raise SimError(f"no corner {base(name)!r} in {path} (corners: {', '.join(table)})")
    out = dict(table[base(name)])
    if "@" in name:
        text = name.split("@", 1)[1]
        try:
            vdd = float(text)
        except ValueError:
            raise SimError(f"corner {name!r}: supply {text!r} is not a number of V") from None
        if not (math.isfinite(vdd) and 0.5 <= vdd <= 2.5):
            raise SimError(f"corner {name!r}: supply {vdd} V is outside 0.5-2.5 V")
        out["vdd"] = vdd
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


# -- the card's xhigh_po body TC ---------------------------------------------------------------
CARD = "libs.tech/combined/continuous/models_resistors.spice"
RS_PARAM = "sw_sky130_fd_pr__res_xhigh_po_rs"
_NUM = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
_CARD_TC = re.compile(
    rf"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*(?P<a>{_NUM})\s*(?P<s>[-+])\s*"
    rf"(?P<b>\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*\*\s*{RS_PARAM}\s*\}}\s+"
    rf"tc2\s*=\s*(?P<tc2>{_NUM})\s+tnom\s*=\s*(?P<tnom>{_NUM})\s*$")
_RS_LINE = re.compile(rf"^\.param\s+{RS_PARAM}\s*=\s*\{{\s*({_NUM})\s*\+\s*corner_factor\s*\*\s*({_NUM})\s*\}}"
                      r"([^\n]*)$", re.M)


def card_tc(text: str) -> tuple[float, float, float, float]:
    """(a, b, tc2, tnom) of the card's line `.model resbody r tc1 = {a - b*Rs} tc2 = .. tnom = ..`
    (b signed, so tc1 = a + b*Rs). Fails unless exactly one resbody line is there, in that form."""
    lines = [ln for ln in text.splitlines() if re.match(r"^\.model\s+resbody\b", ln)]
    if len(lines) != 1:
        raise SimError(f"the card has {len(lines)} '.model resbody' lines, not one")
    m = _CARD_TC.match(lines[0].strip())
    if not m:
        raise SimError(f"the card's resbody line changed form: {lines[0].strip()!r}")
    b = float(m["b"]) * (-1.0 if m["s"] == "-" else 1.0)
    return float(m["a"]), b, float(m["tc2"]), float(m["tnom"])


def _rs_line(header: str) -> tuple[float, str]:
    """(Rs, the kit line's tail after its braces) of the corner whose header lines are given."""
    files = re.findall(r"^\.include\s+(\S*parameters_res_\w+\.spice)\s*$", header, re.M)
    cf = re.findall(r"^\.param\s+corner_factor\s*=\s*([-+]?[\d.]+)\s*$", header, re.M)
    if len(files) != 1 or len(cf) != 1:
        raise SimError("the deck header names no single resistor parameter file and corner_factor")
    m = _RS_LINE.findall(Path(files[0]).read_text())
    if len(m) != 1:
        raise SimError(f"{files[0]}: no single {RS_PARAM} line of the known form")
    return float(m[0][0]) + float(cf[0]) * float(m[0][1]), m[0][2].strip()


def xhigh_rs(header: str) -> float:
    """The xhigh_po sheet resistance (ohm a square) of the corner whose deck header is given: the
    parameter file the header includes, with the header's corner_factor (before any TC)."""
    return _rs_line(header)[0]


def xhigh_tc_factor(tc1: float, tc2: float, tnom: float, temp_c: float) -> float:
    """The card's law: 1 + tc1 (T - tnom) + tc2 (T - tnom)^2."""
    dt = temp_c - tnom
    return 1.0 + tc1 * dt + tc2 * dt * dt


def xhigh_tc_lines(header: str, temp_c: float) -> str:
    """Comment and parameter lines that restore the card's body TC at temp_c (module docstring)."""
    a, b, tc2, tnom = card_tc(pdk.kit_file(CARD).read_text())
    rs, tail = _rs_line(header)
    tc1 = a + b * rs
    rs_t = rs * xhigh_tc_factor(tc1, tc2, tnom, temp_c)
    return (f"* res_xhigh_po: the card's body TC restored (ngspice drops it; architecture 2.3): Rs {rs:g} ohm/sq,\n"
            f"* tc1 {tc1:.6g} (= {a:g} {b:+g} Rs) and tc2 {tc2:g} from the card, tnom {tnom:g} C: at {temp_c:g} C\n"
            f"* Rs = {rs_t:.6g} (valid at this .temp only; douprim.spice.xhigh_tc_lines)\n"
            f".param {RS_PARAM} = {{{rs_t:.8g}}} {tail}".rstrip() + "\n")


def header(corner: dict, mismatch: bool = False, xhigh_tc: bool = True) -> str:
    """Model cards, temperature and vdd of one corner, as lines of a deck, with the card's
    xhigh_po body TC restored at the corner's temperature (xhigh_tc=False only for the test that
    shows ngspice without it)."""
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
    text = "\n".join(lines) + "\n"
    if xhigh_tc:
        text += xhigh_tc_lines(text, float(corner["temp"]))
    return text + f".temp {corner['temp']:g}\n.param vdd={corner['vdd']:g}\n"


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
