"""The restored xhigh_po temperature coefficient, held to the card (architecture, section 2.3;
design review, finding R2).

ngspice applies neither tc1 nor tc2 of the kit's `.model resbody` line to the res_xhigh_po body,
because the body is a voltage-dependent resistor; douprim.spice.header restores the card's law
by setting the corner's sheet resistance at the header's temperature. Here one
sky130_fd_pr__res_xhigh_po_0p69 of L = 40 um, r1 and the body terminal at 0 V, fed by 1 uA (op),
is run on the tt corner at -40, 27 and 85 C, with the restoration (R(T) must follow the card's
law within 1%) and without it (ngspice's own behaviour: flat within 0.5%). The planted-fault
test applies tests/faults/xhigh_tc_dropped.patch to a copy of the package and runs the same
check (check_card_law, in this module, imported from the copy's tests folder) on that copy,
where it must report the law missed at -40 and 85 C.

The card's own reference is tnom = 25 C; the check refers the law to the 27 C run, the form
R(T) = R(27) (1 + tc1 dT + tc2 dT^2), dT = T - 27 C. Against the card's exact ratio
f(T)/f(27), f(T) = 1 + tc1 (T - 25) + tc2 (T - 25)^2, that moves the expected value by about
0.01% (0.013% at -40 C, 0.004% at 85 C for Rs = 2000 ohm/sq), far inside the 1% limit;
test_reference_27_against_card_tnom computes that shift, and the product test holds the runs to
both forms within 1%.
"""
from __future__ import annotations

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from douprim import pdk, spice

TEMPS = (-40.0, 27.0, 85.0)
REF_C = 27.0            # the run the law is referred to
LAW_TOL = 0.01          # |R(T) / (R(27) law) - 1| with the restoration
FLAT_TOL = 0.005        # |R(T) / R(27) - 1| without it (ngspice's own)
I_FEED = 1e-6           # A
L_UM = 40
MISS_EXIT = 3           # the subprocess's exit code when the check finds the law missed

HERE = Path(__file__).resolve().parent
PATCH = HERE / "faults" / "xhigh_tc_dropped.patch"

DECK = """\
* One sky130_fd_pr__res_xhigh_po_0p69, L = {l} um, r1 and body terminal at 0 V, fed by {i:g} A;
* R = V/I at {temp:g} C (tests/test_xhigh_tc.py). Ideal element: Ifeed.
{header}
.option seed=1
.options itl1=100
Ifeed 0 r0 {i:g}
XR r0 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={l}
.control
set num_threads=1
set numdgt=10
op
let r_xhigh = v(r0)/{i:g}
print r_xhigh
.endc
.end
"""


class CardLawMissed(AssertionError):
    """R(T) of the restored xhigh_po does not follow the card's law within LAW_TOL."""


def tt_at(temp_c: float) -> dict:
    corner = dict(spice.corners()["tt"])
    corner["temp"] = float(temp_c)
    return corner


def measure(folder: Path, xhigh_tc: bool = True) -> dict[float, float]:
    """temperature (C) -> resistance (ohm) of the one resistor, one op run a temperature, each in
    its own folder under `folder`."""
    out = {}
    for t in TEMPS:
        header = spice.header(tt_at(t), xhigh_tc=xhigh_tc)
        deck = DECK.format(header=header.rstrip("\n"), l=L_UM, i=I_FEED, temp=t)
        got = spice.run(deck, folder / f"{'tc' if xhigh_tc else 'notc'}_{t:+g}C", ["r_xhigh"])
        out[t] = got["r_xhigh"]
    return out


def card_tc(header: str) -> tuple[float, float, float]:
    """(tc1, tc2, tnom) of the card for the corner whose header is given: tc1 = a + b Rs."""
    a, b, tc2, tnom = spice.card_tc(pdk.kit_file(spice.CARD).read_text())
    return a + b * spice.xhigh_rs(header), tc2, tnom


def law_ratio(tc1: float, tc2: float, temp_c: float) -> float:
    """R(T)/R(27 C) expected: 1 + tc1 dT + tc2 dT^2, dT = T - 27 C."""
    dt = temp_c - REF_C
    return 1.0 + tc1 * dt + tc2 * dt * dt


def _checked(r: dict[float, float]) -> None:
    """A measurement to judge: every temperature, each a finite positive resistance."""
    if sorted(r) != sorted(TEMPS):
        raise ValueError(f"resistances at {sorted(r)} C, not at {list(TEMPS)} C")
    bad = {t: v for t, v in r.items() if not (isinstance(v, float) and math.isfinite(v) and v > 0)}
    if bad:
        raise ValueError(f"not a resistance: {bad}")


def law_errors(r: dict[float, float], tc1: float, tc2: float) -> dict[float, float]:
    """T -> R(T) / (R(27) law_ratio(T)) - 1 at each temperature but 27 C."""
    _checked(r)
    return {t: r[t] / (r[REF_C] * law_ratio(tc1, tc2, t)) - 1.0 for t in TEMPS if t != REF_C}


def judge_law(r: dict[float, float], tc1: float, tc2: float) -> dict[float, float]:
    """law_errors, raising CardLawMissed when one is beyond LAW_TOL."""
    err = law_errors(r, tc1, tc2)
    missed = {t: e for t, e in err.items() if abs(e) > LAW_TOL}
    if missed:
        raise CardLawMissed("R(T) does not follow the card's law within "
                            f"{LAW_TOL:.0%}: " + ", ".join(f"{t:g} C {e:+.2%}" for t, e in missed.items()))
    return err


def flat_errors(r: dict[float, float]) -> dict[float, float]:
    """T -> R(T)/R(27) - 1, raising AssertionError when one is beyond FLAT_TOL."""
    _checked(r)
    err = {t: r[t] / r[REF_C] - 1.0 for t in TEMPS if t != REF_C}
    moved = {t: e for t, e in err.items() if abs(e) > FLAT_TOL}
    if moved:
        raise AssertionError(f"without the restoration R moved beyond {FLAT_TOL:.1%}: {moved}")
    return err


def check_card_law(folder: Path) -> tuple[dict, dict]:
    """The one check that judges both the product and the patched copy: runs the three
    temperatures with the restoration and judges them against the card's law.
    Returns (resistances, errors); raises CardLawMissed when the law is missed."""
    r = measure(folder, xhigh_tc=True)
    tc1, tc2, _ = card_tc(spice.header(tt_at(REF_C)))
    return r, judge_law(r, tc1, tc2)


def _subprocess_main(folder: str) -> int:
    """Entry of the planted-fault subprocess: prints one JSON line, exits MISS_EXIT on a missed law."""
    report = {"spice": spice.__file__,
              "restored": "TC restored" in spice.header(tt_at(85.0))}
    try:
        r, err = check_card_law(Path(folder))
        report.update(r=r, err=err, verdict="pass")
        code = 0
    except CardLawMissed as exc:
        report.update(verdict="missed", message=str(exc))
        code = MISS_EXIT
    print("XHIGH_TC " + json.dumps(report))
    return code


# -- the product --------------------------------------------------------------------------------
def test_restored_tc_follows_the_card(tmp_path):
    r, err = check_card_law(tmp_path)
    assert set(err) == {-40.0, 85.0}
    # the card's exact ratio, referred to its own tnom, holds the same runs within 1% too
    tc1, tc2, tnom = card_tc(spice.header(tt_at(REF_C)))
    for t in (-40.0, 85.0):
        exact = spice.xhigh_tc_factor(tc1, tc2, tnom, t) / spice.xhigh_tc_factor(tc1, tc2, tnom, REF_C)
        assert abs(r[t] / (r[REF_C] * exact) - 1.0) < LAW_TOL
    # and it moves as the card says: about +18% at -40 C and -13% at 85 C from 27 C
    assert r[-40.0] / r[27.0] > 1.15 and r[85.0] / r[27.0] < 0.88


def test_ngspice_alone_keeps_xhigh_po_flat(tmp_path):
    r = measure(tmp_path, xhigh_tc=False)
    flat_errors(r)
    tc1, tc2, _ = card_tc(spice.header(tt_at(REF_C)))
    with pytest.raises(CardLawMissed):
        judge_law(r, tc1, tc2)


@pytest.mark.parametrize("temp", TEMPS)
def test_header_names_the_restoration(temp):
    h = spice.header(tt_at(temp))
    comments = [ln for ln in h.splitlines() if ln.startswith("*")]
    assert any("TC restored" in ln for ln in comments)
    assert any(f"at {temp:g} C" in ln for ln in comments)
    params = [ln for ln in h.splitlines() if ln.startswith(f".param {spice.RS_PARAM}")]
    assert len(params) == 1
    # after the kit's own line (the parameter file's include), before .temp
    lines = h.splitlines()
    assert lines.index(params[0]) > max(i for i, ln in enumerate(lines) if "parameters_res_" in ln)
    assert lines.index(params[0]) < lines.index(f".temp {temp:g}")
    assert "TC restored" not in spice.header(tt_at(temp), xhigh_tc=False)


def test_reference_27_against_card_tnom():
    # The card's reference is tnom = 25 C; referring the law to the 27 C run instead moves the
    # expected value by about 0.01%. Computed here from the card, with the product's own law.
    tc1, tc2, tnom = card_tc(spice.header(tt_at(REF_C)))
    assert tnom == 25.0
    for t in (-40.0, 85.0):
        exact = spice.xhigh_tc_factor(tc1, tc2, tnom, t) / spice.xhigh_tc_factor(tc1, tc2, tnom, REF_C)
        shift = abs(law_ratio(tc1, tc2, t) / exact - 1.0)
        assert 0 < shift < 2e-4      # 0.013% at -40 C, 0.004% at 85 C, against the 1% limit


# -- the planted fault --------------------------------------------------------------------------
def _copy_project(dest: Path) -> None:
    shutil.copytree(HERE.parent / "douprim", dest / "douprim",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (dest / "signoff").mkdir()
    shutil.copy2(spice.LIMITS, dest / "signoff" / spice.LIMITS.name)
    (dest / "tests").mkdir()
    shutil.copy2(Path(__file__), dest / "tests" / Path(__file__).name)


def test_dropped_restoration_fails_the_check(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("`patch` is not on PATH: the planted fault cannot be applied")
    assert PATCH.read_text().startswith("Deliberate test bug:")
    copy = tmp_path / "copy"
    _copy_project(copy)
    applied = subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "--no-backup-if-mismatch",
                              "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, f"the patch did not apply:\n{applied.stdout}{applied.stderr}"
    assert (copy / "douprim" / "spice.py").read_text() != (HERE.parent / "douprim" / "spice.py").read_text()

    env = dict(os.environ, PYTHONPATH=str(copy), PYTHONDONTWRITEBYTECODE="1")
    code = ("import sys; sys.path.insert(0, 'tests'); import test_xhigh_tc as t; "
            f"sys.exit(t._subprocess_main({str(tmp_path / 'runs')!r}))")
    proc = subprocess.run([sys.executable, "-c", code], cwd=copy, env=env, capture_output=True, text=True)
    lines = [ln for ln in proc.stdout.splitlines() if ln.startswith("XHIGH_TC ")]
    assert proc.returncode == MISS_EXIT and len(lines) == 1, \
        f"exit {proc.returncode}, not the check's miss ({MISS_EXIT}):\n{proc.stdout}{proc.stderr}"
    report = json.loads(lines[0][len("XHIGH_TC "):])
    assert Path(report["spice"]).resolve().is_relative_to(copy.resolve())
    assert report["restored"] is False
    assert report["verdict"] == "missed"
    assert "-40 C" in report["message"] and "85 C" in report["message"]


# -- the checks' own limits and inputs (no ngspice) ---------------------------------------------
TC1, TC2 = -2.47e-3, 2.7e-6


def _on_law(scale_m40: float = 1.0, scale_85: float = 1.0) -> dict[float, float]:
    r27 = 63000.0
    return {-40.0: r27 * law_ratio(TC1, TC2, -40.0) * scale_m40, 27.0: r27,
            85.0: r27 * law_ratio(TC1, TC2, 85.0) * scale_85}


def test_judge_law_limits():
    assert max(abs(e) for e in judge_law(_on_law(1.0099, 0.9901), TC1, TC2).values()) < LAW_TOL
    with pytest.raises(CardLawMissed, match="-40 C"):
        judge_law(_on_law(1.0101, 1.0), TC1, TC2)
    with pytest.raises(CardLawMissed, match="85 C"):
        judge_law(_on_law(1.0, 0.9899), TC1, TC2)


def test_flat_limits():
    flat_errors({-40.0: 1.0049e4, 27.0: 1e4, 85.0: 0.9951e4})
    with pytest.raises(AssertionError, match="beyond"):
        flat_errors({-40.0: 1.0051e4, 27.0: 1e4, 85.0: 1e4})
    with pytest.raises(AssertionError, match="beyond"):
        flat_errors({-40.0: 1e4, 27.0: 1e4, 85.0: 0.9949e4})


@pytest.mark.parametrize("r", [
    {-40.0: 7.4e4, 27.0: 6.3e4},                              # a temperature missing
    {-40.0: 7.4e4, 27.0: 6.3e4, 85.0: float("nan")},          # garbled value
    {-40.0: 7.4e4, 27.0: 0.0, 85.0: 5.5e4},                   # not a resistance
    {-40.0: 7.4e4, 27.0: 6.3e4, 85.0: 5.5e4, 125.0: 5e4},     # an extra temperature
])
def test_judges_refuse_a_bad_measurement(r):
    with pytest.raises(ValueError):
        law_errors(r, TC1, TC2)
    with pytest.raises(ValueError):
        flat_errors(r)


# -- the product's failure inputs ---------------------------------------------------------------
def test_card_tc_reads_the_kit_card():
    a, b, tc2, tnom = spice.card_tc(pdk.kit_file(spice.CARD).read_text())
    assert (a, b, tc2, tnom) == (-1.47e-3, -5e-7, 2.7e-6, 25.0)


@pytest.mark.parametrize("line", [
    ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6",  # no tnom
    ".model resbody r tc1 = -1.47e-3 tc2 = 2.7e-6 tnom = 25",                                # no Rs term
    ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6x tnom = 25",
])
def test_card_tc_fails_on_a_garbled_line(line):
    with pytest.raises(spice.SimError, match="changed form"):
        spice.card_tc(f"* card\n{line}\n.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25\n")


def test_card_tc_fails_on_none_or_two_lines():
    with pytest.raises(spice.SimError, match="0 '.model resbody'"):
        spice.card_tc(".model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25\n")
    line = ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25\n"
    with pytest.raises(spice.SimError, match="2 '.model resbody'"):
        spice.card_tc(line + line)


def test_tc_lines_fail_without_a_resistor_parameter_file():
    h = spice.header(tt_at(REF_C), xhigh_tc=False)
    stripped = "\n".join(ln for ln in h.splitlines() if "parameters_res_" not in ln) + "\n"
    with pytest.raises(spice.SimError, match="no single resistor parameter file"):
        spice.xhigh_tc_lines(stripped, REF_C)
    with pytest.raises(spice.SimError, match="no single resistor parameter file"):
        spice.xhigh_rs(stripped)
