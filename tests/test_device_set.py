"""The device set (douprim.deviceset): every netlist in cells/ against the kit's subcircuits of
the specification's devices, then planted netlists on copies in tmp_path, and planted kits.
Reads the kit under $PDK_ROOT; runs no simulator."""
import re
from pathlib import Path

import pytest

from douprim import deviceset
from douprim.deviceset import DeviceSetError

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted((ROOT / "cells").glob("*.spice"))
CORE = ROOT / "cells" / "cci_core.spice"
BIAS = ROOT / "cells" / "cci_bias.spice"

# the set as the specification names it, and as this machine's sky130A holds it
EXPECTED = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1",
            "sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__res_xhigh_po_0p69",
            "sky130_fd_pr__res_xhigh_po_1p41", "sky130_fd_pr__res_xhigh_po_2p85", "sky130_fd_pr__res_xhigh_po_5p73",
            "sky130_fd_pr__pnp_05v5_W0p68L0p68", "sky130_fd_pr__pnp_05v5_W3p40L3p40"]

# --- the cells ----------------------------------------------------------------------------

def test_cells_holds_netlists():
    assert CELLS, f"no netlist in {ROOT / 'cells'}"


@pytest.mark.parametrize("path", [pytest.param(p, id=p.stem) for p in CELLS])
def test_each_cell_uses_only_the_device_set(path):
    assert deviceset.check([path], also=[p for p in CELLS if p != path]) == []


def test_the_core_s_degeneration_is_the_device_set_s_xhigh_po():
    """R1a/R1b (design review D3): every unit is a res_xhigh_po of one of the kit's widths."""
    found = [m for cell, name, m in deviceset.models(CORE.read_text()) if name.startswith("XR1")]
    assert found and all(re.fullmatch(r"sky130_fd_pr__res_xhigh_po_\d+p\d+", m) for m in found), found


def test_the_set_read_from_the_kit_is_the_specification_s():
    assert sorted(deviceset.allowed()) == sorted(EXPECTED)
    assert not {"sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__nfet_01v8_lvt"} & deviceset.allowed()


def test_models_reads_every_element_of_a_subcircuit():
    found = deviceset.models(CORE.read_text())
    assert len(found) == sum(1 for line in CORE.read_text().splitlines() if line.startswith("X"))
    assert ("cci_core", "XM1_0", "sky130_fd_pr__nfet_01v8") in found
    assert ("cci_core", "XR1b_2", "sky130_fd_pr__res_xhigh_po_5p73") in found
    assert ("cci_core", "XC1_8", "sky130_fd_pr__cap_mim_m3_1") in found


# --- planted netlists ---------------------------------------------------------------------

NODES = {"nfet": "d g s b", "pfet": "d g s b", "cap_mim": "t b", "res_xhigh": "a b sub", "pnp": "c b e"}


def _nodes(model):
    return next(v for k, v in NODES.items() if k in model.lower())


def _cell(tmp_path, body, name="t", file=None):
    path = tmp_path / (file or f"{name}.spice")
    path.write_text(f"* planted\n.subckt {name} a b vdd vss\n{body}\n.ends {name}\n")
    return path


def _bias_with(tmp_path, line):
    path = tmp_path / "cci_bias.spice"
    path.write_text(BIAS.read_text().replace(".ends cci_bias", f"{line}\n.ends cci_bias"))
    return path


def _core_broken(tmp_path):
    """cci_core with R1a/R1b on res_high_po, as the core was drawn before its re-size (outside the set)."""
    path = tmp_path / "cci_core.spice"
    path.write_text(CORE.read_text().replace("res_xhigh_po_5p73", "res_high_po_0p35"))
    return path


@pytest.mark.parametrize("model", EXPECTED)
def test_each_allowed_model_passes(tmp_path, model):
    assert deviceset.check([_cell(tmp_path, f"X1 {_nodes(model)} {model} W=1 L=2")]) == []


def test_the_cells_copy_with_high_po_in_the_core_fails_on_each_unit(tmp_path):
    core = _core_broken(tmp_path)
    found = deviceset.check([core, BIAS])
    units = sum(1 for line in CORE.read_text().splitlines() if line.startswith("XR1"))
    assert len(found) == units and units > 0
    assert all(re.fullmatch(r".*: cci_core: XR1[ab]_\d+ uses sky130_fd_pr__res_high_po_0p35, "
                            r"a kit subcircuit outside the device set", line) for line in found), found


@pytest.mark.parametrize("model, what", [
    ("sky130_fd_pr__res_high_po_0p35", "a kit subcircuit outside the device set"),
    ("sky130_fd_pr__nfet_01v8_lvt", "a kit subcircuit outside the device set"),
    ("sky130_fd_pr__res_xhigh_po__base", "neither in the device set nor a subcircuit of these netlists"),
    ("nokit", "neither in the device set nor a subcircuit of these netlists"),
])
def test_a_model_outside_the_set_fails(tmp_path, model, what):
    body = "X1 a b vss sky130_fd_pr__res_xhigh_po_0p69 L=5\n" + f"X2 a b vss {model} L=5"
    path = _cell(tmp_path, body)
    assert deviceset.check([path]) == [f"{path}: t: X2 uses {model}, {what}"]


def test_the_core_s_resistor_fails_on_a_copy_of_the_bias_cell(tmp_path):
    path = _bias_with(tmp_path, "XR9 a b vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1")
    assert deviceset.check([path]) == [
        f"{path}: cci_bias: XR9 uses sky130_fd_pr__res_high_po_0p35, a kit subcircuit outside the device set"]


def test_names_are_read_as_ngspice_does_without_case(tmp_path):
    assert deviceset.check([_cell(tmp_path, "x1 d g s b SKY130_FD_PR__NFET_01V8 w=1 l=1")]) == []


@pytest.mark.parametrize("line", [
    "R1 a b 1k", "Vx a 0 1", "B1 a 0 V={V(b)*2}", "E1 a 0 b 0 2", "G1 a 0 b 0 1m", "I1 a 0 1u",
    "C1 a 0 1p", "L1 a b 1n", "D1 a b dmod", "Q1 c b e sky130_fd_pr__pnp_05v5_W0p68L0p68",
    "M1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=1",
])
def test_an_ideal_or_primitive_element_fails(tmp_path, line):
    path = _bias_with(tmp_path, line)
    letter = line[0].upper()
    assert deviceset.check([path]) == [
        f"{path}: cci_bias: {line.split()[0]} is a primitive {letter} element, outside the device set "
        f"(ideal and primitive elements live in benches only)"]
    assert ("cci_bias", line.split()[0], f"<{letter} element>") in deviceset.models(path.read_text())


@pytest.mark.parametrize("nodes, ok", [("d g s", False), ("d g s b", True), ("d g s b x", False)])
def test_an_instance_with_one_node_too_few_or_too_many_fails(tmp_path, nodes, ok):
    path = _cell(tmp_path, f"X1 {nodes} sky130_fd_pr__nfet_01v8 W=1 L=1")
    found = deviceset.check([path])
    n = len(nodes.split())
    assert found == ([] if ok else [f"{path}: t: X1 has {n} nodes, sky130_fd_pr__nfet_01v8 takes 4"])


def test_continuation_lines_and_spaced_parameters_are_read(tmp_path):
    body = "X1 d g\n* a comment between\n+ s b sky130_fd_pr__pfet_01v8\n+ W = 1 L = {2 * 1}\n" \
           "X2 a b vss sky130_fd_pr__res_xhigh_po_0p69 params: L=5 $ an inline comment\n" \
           "X3 a b vss sky130_fd_pr__res_xhigh_po_0p69 L=5 // another ; and a third"
    path = _cell(tmp_path, body)
    assert deviceset.models(path.read_text()) == [("t", "X1", "sky130_fd_pr__pfet_01v8"),
                                                  ("t", "X2", "sky130_fd_pr__res_xhigh_po_0p69"),
                                                  ("t", "X3", "sky130_fd_pr__res_xhigh_po_0p69")]
    assert deviceset.check([path]) == []


# --- a top cell over the set's own subcircuits --------------------------------------------

TOP = (".subckt top in out vc ib1a ib1b isnk1 isnk2 itail vdd vss\n"
       "XCORE in out vc ib1a ib1b isnk1 isnk2 itail vdd vss {sub}\n.ends top\n")


def test_a_top_cell_over_a_passing_core_passes(tmp_path):
    core = CORE
    top = tmp_path / "top.spice"
    top.write_text(TOP.format(sub="cci_core"))
    assert deviceset.check([top], also=[core]) == []
    assert deviceset.check([top, core]) == []


def test_a_top_cell_over_a_core_outside_the_set_fails_through_it(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP.format(sub="cci_core"))
    found = deviceset.check([top], also=[_core_broken(tmp_path)])
    assert len(found) == sum(1 for line in CORE.read_text().splitlines() if line.startswith("XR1"))
    assert found[0] == (f"{top}: top: XCORE/XR1a_0 uses sky130_fd_pr__res_high_po_0p35, "
                        f"a kit subcircuit outside the device set")


def test_a_top_cell_in_one_file_with_its_core(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(CORE.read_text() + TOP.format(sub="cci_core"))
    assert deviceset.check([top]) == []


@pytest.mark.parametrize("sub", ["cci_nothing", "nokit"])
def test_a_subcircuit_defined_nowhere_fails(tmp_path, sub):
    top = tmp_path / "top.spice"
    top.write_text(TOP.format(sub=sub))
    assert deviceset.check([top], also=[CORE]) == [
        f"{top}: top: XCORE uses {sub}, neither in the device set nor a subcircuit of these netlists"]


def test_a_core_not_in_the_set_read_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP.format(sub="cci_core"))
    assert deviceset.check([top]) == [
        f"{top}: top: XCORE uses cci_core, neither in the device set nor a subcircuit of these netlists"]


def test_a_top_instance_with_a_port_short_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(TOP.format(sub="cci_core").replace(" vdd vss cci_core", " vdd cci_core"))
    assert deviceset.check([top], also=[CORE]) == [
        f"{top}: top: XCORE has 9 nodes, cci_core takes 10"]


# --- netlists and kits that cannot be read ------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    ("* only a comment\n\n", "no .subckt"),
    (".subckt t a b\n.ends t\n", "holds no element"),
    (".subckt t a b\n* X1 a b sky130_fd_pr__nfet_01v8\n.ends t\n", "holds no element"),
    (".subckt t a b\nX1 a b vss sky130_fd_pr__res_xhigh_po_0p69 L=5\n", "has no .ends"),
    (".ends t\n", ".ends with no .subckt open"),
    (".subckt t a b\nX1 a b vss sky130_fd_pr__res_xhigh_po_0p69\n.ends u\n", "closes .subckt t"),
    (".subckt t a b\n.subckt u a\nX1 a u\n.ends u\n.ends t\n", "nested"),
    (".subckt\n", "without a name"),
    (".subckt t a b\nX1 a\n.ends t\n", "needs a name, a node and a model"),
    (".subckt t a b\nX1\n.ends t\n", "needs a name, a node and a model"),
    (".subckt t a b\nX1 d g s b sky130_fd_pr__nfet_01v8 W=1 stray L=1\n.ends t\n", "'stray' among the parameters"),
    ("+ a b\n", "continuation line with no line before"),
    ("X1 d g s b sky130_fd_pr__nfet_01v8\n", "outside any .subckt"),
    (".subckt t a b\n.include other.spice\nX1 a b vss sky130_fd_pr__res_xhigh_po_0p69\n.ends t\n", "card .include"),
    (".lib /x/sky130.lib.spice tt\n", "card .lib"),
    (".subckt t a b\nX1 a b vss sky130_fd_pr__res_xhigh_po_0p69\n.ends t\n.end\nR1 a b 1k\n", "after .end"),
    (".subckt t a b\n1X a b vss sky130_fd_pr__res_xhigh_po_0p69\n.ends t\n", "not an element, card or comment"),
    (".subckt t a\nX1 a vss sky130_fd_pr__res_xhigh_po_0p69\n.ends t\n.subckt T a\nX1 a b t\n.ends T\n",
     "defined twice"),
])
def test_a_netlist_that_cannot_be_read_in_full_raises(tmp_path, text, message):
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(DeviceSetError, match=re.escape(message)):
        deviceset.check([path])
    with pytest.raises(DeviceSetError, match=re.escape(message)):
        deviceset.models(text)


def test_a_missing_or_undecodable_netlist_raises(tmp_path):
    with pytest.raises(DeviceSetError, match="cannot read netlist"):
        deviceset.check([tmp_path / "missing.spice"])
    with pytest.raises(DeviceSetError, match="cannot read netlist"):
        deviceset.check([tmp_path])                            # a folder
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(b".subckt t a\nX1 a \xff\xfe sky130_fd_pr__nfet_01v8\n.ends t\n")
    with pytest.raises(DeviceSetError, match="cannot read netlist"):
        deviceset.check([garbled])
    with pytest.raises(DeviceSetError, match="cannot read netlist"):
        deviceset.check([BIAS], also=[tmp_path / "missing.spice"])


def test_no_netlist_to_check_raises():
    with pytest.raises(DeviceSetError, match="no netlist to check"):
        deviceset.check([])


def test_a_subcircuit_in_two_files_or_named_as_the_kit_s_raises(tmp_path):
    with pytest.raises(DeviceSetError, match="defined in both"):
        deviceset.check([BIAS, _bias_with(tmp_path, "")])
    shadow = _cell(tmp_path, "X1 a b vss sky130_fd_pr__res_xhigh_po_0p69", name="sky130_fd_pr__nfet_01v8")
    with pytest.raises(DeviceSetError, match="takes the name of a kit subcircuit"):
        deviceset.check([shadow])


def test_a_subcircuit_that_instances_itself_raises(tmp_path):
    path = tmp_path / "loop.spice"
    path.write_text(".subckt a x\nX1 x b\n.ends a\n.subckt b x\nX1 x a\n.ends b\n")
    with pytest.raises(DeviceSetError, match="instances itself"):
        deviceset.check([path])


def _kit(tmp_path, ref: dict, comb: dict):
    """A planted PDK_ROOT: file name -> text under the reference and the combined folders."""
    for folder, files in ((deviceset.REFERENCE, ref), (deviceset.COMBINED + "/continuous", comb)):
        (tmp_path / "sky130A" / folder).mkdir(parents=True, exist_ok=True)
        for name, text in files.items():
            (tmp_path / "sky130A" / folder / name).write_text(text)
    return {"PDK_ROOT": str(tmp_path)}


KIT_NAMES = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1",
             "sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_xhigh_po_0p69", "sky130_fd_pr__pnp_05v5_W0p68L0p68"]


def _kit_text(names):
    return "".join(f".subckt {m} {_nodes(m)} w=1\n+ l=1\n.ends\n" for m in names)


FULL = _kit_text(KIT_NAMES)


def test_a_planted_kit_gives_the_names_both_folders_define(tmp_path):
    extra = ".subckt sky130_fd_pr__res_xhigh_po_1p41 a b sub\n.ends\n"
    env = _kit(tmp_path, {"a.spice": FULL + extra}, {"b.spice": FULL})
    names = deviceset.allowed(env)
    assert "sky130_fd_pr__res_xhigh_po_0p69" in names and "sky130_fd_pr__res_xhigh_po_1p41" not in names
    assert len(names) == 6


@pytest.mark.parametrize("drop, family", [
    ("sky130_fd_pr__res_xhigh_po_0p69", "res_xhigh_po widths"),
    ("sky130_fd_pr__pnp_05v5_W0p68L0p68", "pnp_05v5"),
    ("sky130_fd_pr__nfet_01v8", "nfet_01v8"),
])
def test_a_kit_without_a_family_raises(tmp_path, drop, family):
    env = _kit(tmp_path, {"a.spice": _kit_text(n for n in KIT_NAMES if n != drop)}, {"b.spice": FULL})
    with pytest.raises(DeviceSetError, match=f"the kit defines no {re.escape(family)} subcircuit"):
        deviceset.allowed(env)


def test_a_kit_that_disagrees_on_ports_raises(tmp_path):
    env = _kit(tmp_path, {"a.spice": FULL}, {"b.spice": FULL.replace("_0p69 a b sub", "_0p69 a b")})
    with pytest.raises(DeviceSetError, match="differ in port count"):
        deviceset.allowed(env)


def test_a_missing_kit_or_kit_folder_raises(tmp_path):
    with pytest.raises(DeviceSetError, match="PDK_ROOT is not set"):
        deviceset.allowed({})
    (tmp_path / "sky130A" / deviceset.REFERENCE).mkdir(parents=True)
    with pytest.raises(DeviceSetError, match="defines no subcircuit"):
        deviceset.allowed({"PDK_ROOT": str(tmp_path)})
    _kit(tmp_path, {"a.spice": FULL}, {})
    (tmp_path / "sky130A" / deviceset.COMBINED / "continuous").rmdir()
    (tmp_path / "sky130A" / deviceset.COMBINED).rmdir()
    with pytest.raises(DeviceSetError, match="the kit has no folder"):
        deviceset.allowed({"PDK_ROOT": str(tmp_path)})


def test_the_command_exits_1_on_an_offence_and_0_without(tmp_path, capsys):
    assert deviceset.main([str(BIAS)]) == 0
    assert deviceset.main([str(_bias_with(tmp_path, "R1 a b 1k"))]) == 1
    assert deviceset.main([str(tmp_path / "missing.spice")]) == 1
    assert deviceset.main([]) == 1
