"""The package's shape (issue 14): no module reaches into another's underscore names, and the
sizer keeps a module a cell, none over SIZER_MODULE_LINES lines."""
import ast
from pathlib import Path

import pytest

from douprim import ROOT

SIZER_MODULE_LINES = 600


def underscore_uses(source: str, name: str = "<source>") -> list[str]:
    """Each place where `source` takes an underscore name out of another douprim module: a
    `from douprim... import _x`, or `mod._x` on a module bound by an import of douprim. A syntax
    error raises (a file that cannot be read is never clean)."""
    tree = ast.parse(source, filename=name)
    modules = set()
    out = []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and (node.module or "").startswith("douprim"):
            for alias in node.names:
                if alias.name.startswith("_"):
                    out.append(f"{name}:{node.lineno}: from {node.module} import {alias.name}")
                else:
                    modules.add(alias.asname or alias.name)       # it may be a module (from douprim import spice)
        elif isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name.startswith("douprim"):
                    modules.add(alias.asname or alias.name.split(".")[0])
    for node in ast.walk(tree):
        if (isinstance(node, ast.Attribute) and node.attr.startswith("_") and not node.attr.startswith("__")
                and isinstance(node.value, ast.Name) and node.value.id in modules):
            out.append(f"{name}:{node.lineno}: {node.value.id}.{node.attr}")
    return out


def too_long(paths, limit: int) -> list[str]:
    """The files of `paths` with more than `limit` lines."""
    out = []
    for p in paths:
        n = len(Path(p).read_text().splitlines())
        if n > limit:
            out.append(f"{p}: {n} lines")
    return out


def test_no_module_takes_another_module_s_underscore_names():
    found = []
    for p in sorted((ROOT / "douprim").rglob("*.py")):
        found += underscore_uses(p.read_text(), str(p.relative_to(ROOT)))
    assert not found, found


@pytest.mark.parametrize("source, hits", [
    ("from douprim.corebench import _template\n", 1),
    ("from douprim import corebench\ncorebench._deck(1)\n", 1),
    ("import douprim.fit as fitmod\nfitmod._fmt(1)\n", 1),
    ("from douprim.corebench import deck, NODESET\n", 0),
    ("class A:\n    def f(self):\n        return self._x\n", 0),
    ("def _own():\n    pass\n_own()\n", 0),
    ("import os\nos._exit\n", 0),
    ("from douprim import spice\nspice.__doc__\n", 0),
])
def test_underscore_uses_on_planted_sources(source, hits):
    assert len(underscore_uses(source)) == hits


def test_a_garbled_source_is_not_clean():
    with pytest.raises(SyntaxError):
        underscore_uses("def broken(:\n")


def test_each_sizer_module_stays_under_its_length():
    modules = sorted((ROOT / "douprim" / "sizer").glob("*.py"))
    assert {p.stem for p in modules} >= {"core", "bias", "data", "devices"}
    assert not too_long(modules, SIZER_MODULE_LINES)


def test_a_module_one_line_past_the_length_is_named(tmp_path):
    at, past = tmp_path / "at.py", tmp_path / "past.py"
    at.write_text("x = 1\n" * SIZER_MODULE_LINES)
    past.write_text("x = 1\n" * (SIZER_MODULE_LINES + 1))
    for order in ([at, past], [past, at]):
        assert too_long(order, SIZER_MODULE_LINES) == [f"{past}: {SIZER_MODULE_LINES + 1} lines"]
