"""The set-up step of `make` (issue 14): the venv in build/ from pyproject.toml, made once (a stamp), and one
line naming what is missing when python3, its venv support or the kit is not there.

Each case runs `make venv` (or `make -n`/`-q` on it) with VENV in tmp_path, so the project's own venv is
never touched, and with PIP_NO_INDEX set, so nothing can be fetched. No case installs anything."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STAMP = ".douprim-installed"
INPUTS = (ROOT / "pyproject.toml", ROOT / "douprim" / "project.py")   # what the stamp depends on
# variables of an outer make (`make test`) or of the caller that would change the case
DROPPED = {"MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "GNUMAKEFLAGS", "PDK_ROOT", "PYTHON", "VENV"}

# python3 as Debian ships it without python3-venv: ensurepip is not there, so `-m venv` fails
DEBIAN_WITHOUT_VENV = """#!/bin/sh
for a in "$@"; do
  case "$a" in
    *ensurepip*) echo "ModuleNotFoundError: No module named 'ensurepip'" >&2; exit 1 ;;
    venv) echo "The virtual environment was not created successfully because ensurepip is not"
          echo "available.  On Debian/Ubuntu systems, you need to install the python3-venv"; exit 1 ;;
  esac
done
exec {python} "$@"
"""
# a python3 whose ensurepip imports but whose `-m venv` fails all the same (a full disk, say)
VENV_FAILS = """#!/bin/sh
for a in "$@"; do
  case "$a" in venv) echo "Error: [Errno 28] No space left on device"; exit 1 ;; esac
done
exec {python} "$@"
"""
# a Python 3.10
TOO_OLD = """#!/bin/sh
case "$*" in *version_info*) echo False; exit 0 ;; esac
exec {python} "$@"
"""


def _make(*args, pdk_root=None):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH: the set-up cannot be tried")
    env = {k: v for k, v in os.environ.items() if k not in DROPPED}
    env["PIP_NO_INDEX"] = "1"
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def _one_line(proc):
    """The single line make printed on its way out (make's $(error): 'Makefile:N: *** TEXT.  Stop.')."""
    assert proc.returncode != 0, f"make passed:\n{proc.stdout}{proc.stderr}"
    lines = proc.stderr.splitlines()
    assert len(lines) == 1 and "Traceback" not in proc.stderr, f"not one line:\n{proc.stderr}"
    m = re.fullmatch(r"Makefile:\d+: \*\*\* (.*)\.  Stop\.", lines[0])
    assert m, lines[0]
    return m.group(1)


def _fake_python(tmp_path, text):
    path = tmp_path / "bin" / "python3"
    path.parent.mkdir()
    path.write_text(text.format(python=sys.executable))
    path.chmod(0o755)
    return path


@pytest.fixture
def kit(tmp_path):
    """A PDK_ROOT that holds (an empty) sky130A, enough for the check."""
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    return tmp_path / "pdk"


@pytest.fixture
def venv(tmp_path):
    return tmp_path / "venv"


def _stamped(venv, newer: bool):
    """A venv folder holding only the stamp, newer or older than what it depends on."""
    venv.mkdir()
    stamp = venv / STAMP
    stamp.write_text("")
    t = max(p.stat().st_mtime_ns for p in INPUTS)     # as new as the newest input (equal: up to date)
    t = t if newer else t - 100 * 10**9
    os.utime(stamp, ns=(t, t))
    return stamp


# -- what is missing: one line each ---------------------------------------------------------------------
@pytest.mark.parametrize("python", ["/no/such/python3", "no-such-python3"])
def test_a_missing_python_stops_make_with_one_line(kit, venv, python):
    text = _one_line(_make("venv", f"PYTHON={python}", f"VENV={venv}", pdk_root=kit))
    assert text == f"python3 not found (PYTHON={python}); install python3 or set PYTHON"
    assert not venv.exists() and not venv.with_suffix(".log").exists()


def test_a_python_without_venv_support_stops_make_with_one_line(tmp_path, kit, venv):
    python = _fake_python(tmp_path, DEBIAN_WITHOUT_VENV)
    text = _one_line(_make("venv", f"PYTHON={python}", f"VENV={venv}", pdk_root=kit))
    assert text == f"{python} cannot make a virtual environment (no ensurepip); install python3-venv"
    assert not venv.exists()


def test_a_python_older_than_the_project_needs_stops_make_with_one_line(tmp_path, kit, venv):
    python = _fake_python(tmp_path, TOO_OLD)
    text = _one_line(_make("venv", f"PYTHON={python}", f"VENV={venv}", pdk_root=kit))
    assert text == f"{python} is not Python 3.11 or newer; install python3 3.11 or newer"


def test_a_venv_that_fails_anyway_is_named_and_its_output_kept(tmp_path, kit, venv):
    python = _fake_python(tmp_path, VENV_FAILS)
    proc = _make("venv", f"PYTHON={python}", f"VENV={venv}", pdk_root=kit)
    assert proc.returncode != 0
    log = venv.with_suffix(".log")
    ours = [ln for ln in proc.stderr.splitlines() if not ln.startswith("make: ***")]
    assert ours == [f"make: {python} cannot make a virtual environment in {venv}; see {log}"]
    assert "No space left on device" in log.read_text()
    assert not (venv / STAMP).exists()


@pytest.mark.parametrize("where", ["unset", "empty folder", "a file"])
def test_a_missing_kit_stops_make_with_one_line(tmp_path, venv, where):
    pdk_root = {"unset": None, "empty folder": tmp_path, "a file": tmp_path / "pdk"}[where]
    if where == "a file":
        (tmp_path / "pdk").mkdir()
        (tmp_path / "pdk" / "sky130A").write_text("")
    text = _one_line(_make("venv", f"PYTHON={sys.executable}", f"VENV={venv}", pdk_root=pdk_root))
    if pdk_root is None:
        assert text == "PDK_ROOT is not set; point it at the folder that holds sky130A"
    else:
        assert text == f"PDK_ROOT={pdk_root} does not hold sky130A; point it at the folder that holds sky130A"
    assert not venv.exists()


def test_the_kit_is_checked_with_the_stamp_present_too(tmp_path, venv):
    _stamped(venv, newer=True)
    text = _one_line(_make("venv", f"VENV={venv}", pdk_root=tmp_path))
    assert "does not hold sky130A" in text


# -- the stamp: a second make installs nothing ----------------------------------------------------------
def test_a_present_stamp_installs_nothing(kit, venv):
    stamp = _stamped(venv, newer=True)
    assert _make("-q", str(stamp), f"VENV={venv}", pdk_root=kit).returncode == 0
    dry = _make("-n", "venv", f"VENV={venv}", pdk_root=kit)
    assert dry.returncode == 0, dry.stderr
    assert "pip" not in dry.stdout and "-m venv" not in dry.stdout


def test_a_stamp_older_than_pyproject_reinstalls(kit, venv):
    _stamped(venv, newer=False)
    dry = _make("-n", "venv", f"PYTHON={sys.executable}", f"VENV={venv}", pdk_root=kit)
    assert dry.returncode == 0, dry.stderr
    assert f"{sys.executable} -m venv {venv}" in dry.stdout
    assert f"{venv}/bin/python -m douprim.project requirements >{venv}/requirements.txt" in dry.stdout
    assert f"{venv}/bin/python -m pip install" in dry.stdout


# -- every Python step runs through the venv ------------------------------------------------------------
def test_every_python_step_runs_through_the_venv():
    recipes = [ln.strip() for ln in (ROOT / "Makefile").read_text().splitlines() if ln.startswith("\t")]
    python = [r for r in recipes if re.search(r"(^|[;&|]\s*)(\$\(PYTHON\)|python3?)\s", r)]
    assert python == ["$(PYTHON) -m venv $(VENV) >$(VENV).log 2>&1 || \\"], python
    steps = [r for r in recipes if "-m douprim." in r or "-m pytest" in r]
    assert len(steps) >= 12 and all(r.startswith("$(VPY) -m ") for r in steps), steps


def test_make_and_make_test_set_up_the_venv_first():
    lines = (ROOT / "Makefile").read_text().splitlines()
    all_line = next(ln for ln in lines if ln.startswith("all:"))
    assert all_line.split()[1] == "venv"
    assert next(ln for ln in lines if ln.startswith("test:")).split()[1:] == ["all"]
