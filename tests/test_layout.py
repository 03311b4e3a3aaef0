"""douprim.layout: pin nets from the design, and every way a Magic run must fail.

The Magic runs write into a temporary folder, never into build/."""
import shutil

import pytest

from douprim import layout, pdk
from douprim.cells import load
from douprim.primitives import Pair


@pytest.fixture
def out(tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "MAG", tmp_path / "mag")
    monkeypatch.setattr(layout, "GDS", tmp_path / "gds")
    return tmp_path


def test_pin_nets_follow_the_members():
    nets = {inst.names[0]: layout.pin_nets(inst) for inst in load().instances}
    assert nets["M1"] == {"d0": "in", "g0": "vdd", "s0": "isnk1"}
    assert nets["M7"] == {"d0": "vc", "g0": "in", "s0": "itail",
                          "d1": "d8", "g1": "isnk1", "s1": "itail"}
    assert nets["M9"] == {"g0": "d8", "s0": "vss", "d1": "vc"}
    assert nets["C1"] == {"top0": "vc", "bottom0": "vss"}
    assert nets["GR3"] == {"ring0": "itail"}


def test_draws_the_gds(out):
    gds = layout.build("cci_core")
    assert gds == out / "gds" / "cci_core.gds" and gds.stat().st_size > 0
    assert (out / "mag" / "cci_core.mag").is_file()


def test_unknown_cell_fails(out):
    with pytest.raises(layout.LayoutError, match="no cell 'cci_nothing'"):
        layout.build("cci_nothing")


def test_missing_magic_fails(out, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(layout.LayoutError, match="Magic is not installed"):
        layout.build("cci_core")


def test_missing_pdk_root_fails(out, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.PdkError, match="PDK_ROOT is not set"):
        layout.build("cci_core")


def test_tcl_error_fails(out, monkeypatch, tmp_path):
    tcl = tmp_path / "tcl"
    shutil.copytree(layout.MAGIC_DIR, tcl)
    with open(tcl / "cci_core.tcl", "a") as f:
        f.write('proc douprim::cci_core {args} { error "deliberate test bug: a Tcl error" }\n')
    monkeypatch.setattr(layout, "MAGIC_DIR", tcl)
    with pytest.raises(layout.LayoutError, match="deliberate test bug"):
        layout.build("cci_core")
    assert not (out / "gds" / "cci_core.gds").exists()


def test_missing_gds_fails(out, monkeypatch):
    drive = layout.driver
    monkeypatch.setattr(layout, "driver",
                        lambda cell, gds: drive(cell, gds).replace("gds write", "puts"))
    with pytest.raises(layout.LayoutError, match="wrote no"):
        layout.build("cci_core")


def test_order_unlike_the_primitive_fails(out, monkeypatch):
    monkeypatch.setattr(Pair, "order", lambda self: "BA" * self.multiplier)
    with pytest.raises(layout.LayoutError, match="order"):
        layout.build("cci_core")
