"""pyproject.toml against the tree (issue 14): every package folder of douprim listed, nothing else listed,
and the requirement list `make` installs. Installs nothing."""
import sys
from pathlib import Path

import pytest

from douprim import project

ROOT = Path(__file__).resolve().parent.parent
TEXT = project.PYPROJECT.read_text()


def _copy(tmp_path, old, new):
    assert old in TEXT, f"pyproject.toml no longer holds {old!r}"
    path = tmp_path / "pyproject.toml"
    path.write_text(TEXT.replace(old, new, 1))
    return path


def test_pyproject_lists_every_package_folder_and_no_other():
    assert project.package_mismatches() == []


def test_the_package_folders_are_found_at_every_depth(tmp_path):
    for folder in ("douprim", "douprim/a", "douprim/a/b"):
        (tmp_path / folder).mkdir(parents=True)
        (tmp_path / folder / "__init__.py").write_text("")
    (tmp_path / "douprim" / "templates").mkdir()        # data, not a package
    (tmp_path / "douprim" / "templates" / "x.j2").write_text("")
    assert project.package_folders(tmp_path / "douprim") == {"douprim", "douprim.a", "douprim.a.b"}


def test_a_package_left_out_of_the_list_fails(tmp_path):
    path = _copy(tmp_path, '"douprim.measure", ', "")
    assert any("douprim.measure is a package folder" in m and "not listed" in m
               for m in project.package_mismatches(path))


def test_a_folder_nobody_listed_fails(tmp_path):
    source = tmp_path / "douprim"
    for folder in (source, source / "measure", source / "extra"):
        folder.mkdir()
        (folder / "__init__.py").write_text("")
    path = tmp_path / "pyproject.toml"
    path.write_text('[tool.setuptools]\npackages = ["douprim", "douprim.measure"]\n')
    assert project.package_mismatches(path, source) == [
        f"{path}: douprim.extra is a package folder (douprim/extra/__init__.py) but not listed"]


def test_a_made_up_package_in_the_list_fails(tmp_path):
    path = _copy(tmp_path, 'packages = ["douprim", ', 'packages = ["douprim", "douprim.nokit", ')
    assert any("douprim.nokit is listed but" in m and "no such package folder" in m
               for m in project.package_mismatches(path))


def test_a_package_listed_twice_fails(tmp_path):
    path = _copy(tmp_path, 'packages = ["douprim", ', 'packages = ["douprim", "douprim", ')
    assert f"{path}: douprim is listed twice" in project.package_mismatches(path)


@pytest.mark.parametrize("old, new, message", [
    ("[tool.setuptools]\npackages = [", "[tool.setuptools]\npackages = [[", "not valid TOML"),
    ("[tool.setuptools]\npackages", "[tool.setuptools]\npackage", "[tool.setuptools] packages is not a list"),
    ('packages = ["douprim", ', 'packages = ["douprim", 3, ', "[tool.setuptools] packages is not a list"),
])
def test_a_garbled_package_list_fails(tmp_path, old, new, message):
    path = _copy(tmp_path, old, new)
    with pytest.raises(project.ProjectError, match=message.replace("[", r"\[").replace("]", r"\]")):
        project.package_mismatches(path)


def test_a_missing_pyproject_fails(tmp_path):
    with pytest.raises(project.ProjectError, match="no such file"):
        project.listed_packages(tmp_path / "pyproject.toml")


def test_the_requirements_are_the_dependencies_and_the_test_extra():
    data = project.read()["project"]
    assert project.requirements() == data["dependencies"] + data["optional-dependencies"]["test"]
    assert any(r.startswith("pytest") for r in project.requirements())


@pytest.mark.parametrize("old, new, message", [
    ("dependencies = [", "dependencies = [[", "not valid TOML"),
    ("dependencies = [", "dependencie = [", r"\[project\] dependencies is not a list"),
    ("test = [", "tests = [", r"\[project.optional-dependencies\] test is not a list"),
])
def test_a_garbled_requirement_list_fails(tmp_path, old, new, message):
    path = _copy(tmp_path, old, new)
    with pytest.raises(project.ProjectError, match=message):
        project.requirements(path)


def test_the_command_prints_one_requirement_a_line(capsys):
    assert project.main(["requirements"]) == 0
    assert capsys.readouterr().out.splitlines() == project.requirements()
    assert project.main([]) == 2
