"""What pyproject.toml names: the dependencies `make` installs and the packages it lists.

    python3 -m douprim.project requirements   # one requirement a line: [project] dependencies + the test extra

`make` writes that list into the venv and installs exactly it (the douprim package itself is not
built: the Makefile puts the repository on PYTHONPATH). `package_mismatches` compares
[tool.setuptools] packages with the folders under douprim/ that hold an __init__.py.
Standard library only: it runs before anything is installed.
"""
from __future__ import annotations

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PYPROJECT = ROOT / "pyproject.toml"
SOURCE = ROOT / "douprim"


class ProjectError(RuntimeError):
    """pyproject.toml is missing, garbled or lacks a table the project needs."""


def read(path: Path = PYPROJECT) -> dict:
    """pyproject.toml as a dict; ProjectError when the file is missing or not TOML."""
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except FileNotFoundError:
        raise ProjectError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as e:
        raise ProjectError(f"{path}: not valid TOML ({e})") from None


def _strings(value, where: str, path: Path) -> list[str]:
    if not isinstance(value, list) or not all(isinstance(v, str) and v.strip() for v in value):
        raise ProjectError(f"{path}: {where} is not a list of names")
    return list(value)


def requirements(path: Path = PYPROJECT) -> list[str]:
    """[project] dependencies followed by the `test` extra, as pip takes them."""
    data = read(path)
    project = data.get("project", {})
    deps = _strings(project.get("dependencies"), "[project] dependencies", path)
    extras = project.get("optional-dependencies", {})
    test = _strings(extras.get("test") if isinstance(extras, dict) else None,
                    "[project.optional-dependencies] test", path)
    return deps + test


def listed_packages(path: Path = PYPROJECT) -> list[str]:
    """[tool.setuptools] packages."""
    setuptools = read(path).get("tool", {}).get("setuptools", {})
    return _strings(setuptools.get("packages"), "[tool.setuptools] packages", path)


def package_folders(source: Path = SOURCE) -> set[str]:
    """Dotted names of `source` and every folder under it that holds an __init__.py."""
    source = Path(source)
    return {".".join(init.parent.relative_to(source.parent).parts)
            for init in source.rglob("__init__.py")}


def package_mismatches(path: Path = PYPROJECT, source: Path = SOURCE) -> list[str]:
    """One line per difference between the listed packages and the package folders; [] when equal."""
    listed = listed_packages(path)
    folders = package_folders(source)
    twice = sorted({p for p in listed if listed.count(p) > 1})
    return ([f"{path}: {p} is listed twice" for p in twice]
            + [f"{path}: {p} is listed but {source.parent} has no such package folder"
               for p in sorted(set(listed) - folders)]
            + [f"{path}: {p} is a package folder ({p.replace('.', '/')}/__init__.py) but not listed"
               for p in sorted(folders - set(listed))])


def main(argv: list[str]) -> int:
    if argv != ["requirements"]:
        print("usage: python3 -m douprim.project requirements", file=sys.stderr)
        return 2
    try:
        print("\n".join(requirements()))
    except ProjectError as e:
        print(f"douprim.project: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
