"""The shared number check of the measurements and studies (douprim.measure.finite) and a study's
end (douprim.studies.finish)."""
import math

import pytest

from douprim.measure import finite
from douprim.studies import finish


class OwnError(RuntimeError):
    pass


@pytest.mark.parametrize("value, want", [(1.5, 1.5), ("2e-6", 2e-6), (0, 0.0), (-3, -3.0)])
def test_a_finite_number_passes(value, want):
    assert finite("x", value) == want


@pytest.mark.parametrize("value, message", [
    (True, "not a number"), (None, "not a number"), ("abc", "not a number"), ([1.0], "not a number"),
    (math.inf, "not finite"), (-math.inf, "not finite"), ("nan", "not finite"),
])
def test_a_garbled_or_infinite_value_fails_with_the_caller_s_error(value, message):
    with pytest.raises(OwnError, match=f"^x = .* is {message}$"):
        finite("x", value, OwnError)


def test_finish_writes_the_document_and_passes_when_every_target_is_met(tmp_path, capsys):
    doc = tmp_path / "study.md"
    assert finish("s", "text", doc, {"a": (True, ""), "b": (True, "")}, " (3 s)") == 0
    assert doc.read_text() == "text"
    assert capsys.readouterr().out == f"text\nwrote {doc} (3 s)\n"


@pytest.mark.parametrize("verdicts", [{"a": (True, ""), "b": (False, "")}, {"b": (False, ""), "a": (True, "")}])
def test_finish_names_a_missed_target_in_either_order(tmp_path, capsys, verdicts):
    assert finish("s", "text", None, verdicts) == 1
    out = capsys.readouterr()
    assert out.err == "s: targets missed: b\n" and "wrote" not in out.out
    assert not (tmp_path / "study.md").exists()


def test_finish_fails_a_study_that_judged_nothing(capsys):
    assert finish("s", "text", None, {}) == 1
    assert "no target was judged" in capsys.readouterr().err


@pytest.mark.parametrize("module, met, rc", [("core_study", True, 0), ("core_study", False, 1),
                                              ("bias_study", True, 0), ("bias_study", False, 1)])
def test_each_study_s_command_ends_through_finish(monkeypatch, capsys, module, met, rc):
    """The studies' commands with their runs stubbed (the runs are tested in their own files): the tt
    points write no document and the exit follows the verdicts."""
    import importlib
    mod = importlib.import_module(f"douprim.studies.{module}")
    monkeypatch.setattr(mod, "run_all", lambda *a, **k: "findings")
    monkeypatch.setattr(mod, "report", lambda *a, **k: "the report")
    monkeypatch.setattr(mod, "verdicts", lambda *a, **k: {"target": (met, "")})
    monkeypatch.setattr(mod, "DOC", None)          # writing it would fail: --only tt must not
    if module == "core_study":
        monkeypatch.setattr(mod.cells, "load", lambda *a, **k: "cell")
    assert mod.main(["--only", "tt"]) == rc
    out = capsys.readouterr()
    assert out.out == "the report\n" and (out.err == "") == met
