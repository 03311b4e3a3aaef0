# ---------------------------------------------------------------------------
# test_layout.py  tests of the layout and its floor plan
# ---------------------------------------------------------------------------
"""douprim.layout: pin nets and bulks from the design, the drawn core, and every way a
Magic run must fail.

The Magic runs write into a temporary folder, never into build/."""
import re
import shutil

import klayout.db as kdb
import pytest

from douprim import layout, pdk
from douprim.cells import DESIGN, Cell, Instance, load
from douprim.primitives import GuardRing, Pair, ResistorString, TransistorGroup


@pytest.fixture
def out(tmp_path, monkeypatch):
    monkeypatch.setattr(layout, "MAG", tmp_path / "mag")
    monkeypatch.setattr(layout, "GDS", tmp_path / "gds")
    return tmp_path


def _mid():
    """The string's midpoint, the pair's well: tm (split tail) or tc (common tail)."""
    return {"split": "tm", "common": "tc"}[load().sizes["tail_form"]]


def test_pin_nets_follow_the_members():
    nets = {inst.names[0]: layout.pin_nets(inst) for inst in load().instances}
    mid = _mid()
    assert nets["M1"] == {"d0": "in", "g0": "vdd", "s0": "isnk1"}
    assert nets["M7"] == {"d0": "vc", "g0": "in", "s0": "ta",
                          "d1": "d8", "g1": "isnk1", "s1": "tb"}
    outs = {"d1": "ta", "d2": "tb"} if mid == "tm" else {"d1": mid, "d2": mid}
    assert nets["M11"] == {"g0": "itail", "s0": "vdd"} | outs
    assert nets["R1a"] == {"n0": "ta", "n1": mid, "n2": "tb"}
    assert nets["M9"] == {"g0": "d8", "s0": "vss", "d1": "vc"}
    assert nets["C1"] == {"top0": "vc", "bottom0": "vss"}
    assert nets["GR3"] == {"ring0": mid}


def _string(members, ratio=None):
    r = ResistorString(kind="high_po", w=0.35, l=10.0, ratio=ratio or (1,) * len(members))
    return Instance(r, members)


def test_resistor_string_has_one_pin_a_node():
    inst = _string([("Ra", ("a", "b", "vss")), ("Rb", ("b", "c", "vss")), ("Rc", ("c", "d", "vss"))],
                   ratio=(1, 2, 1))
    assert layout.pin_nets(inst) == {"n0": "a", "n1": "b", "n2": "c", "n3": "d"}
    assert layout.pin_nets(_string([("R", ("a", "b", "vss"))])) == {"n0": "a", "n1": "b"}


def test_resistor_members_that_do_not_follow_one_another_fail():
    with pytest.raises(layout.LayoutError, match="Rb starts on net x, but Ra ends on b"):
        layout.pin_nets(_string([("Ra", ("a", "b", "vss")), ("Rb", ("x", "c", "vss"))]))


def test_bulks_of_the_core():
    wells = layout.check_bulks(load())
    assert wells["M7"] == ("well", _mid())
    assert wells["M5"] == wells["M11"] == ("well", "vdd")
    assert wells["M1"] == wells["M3"] == wells["M9"] == ("substrate", "vss")
    assert "R1a" not in wells and "C1" not in wells


def _cell(*instances):
    return Cell("cci_core", ["a", "vss"], list(instances), {})


NFET = Instance(TransistorGroup(kind="nfet", w=1.0, l=1.0), [("M1", ("a", "a", "vss", "vss"))])
PFET = Instance(TransistorGroup(kind="pfet", w=1.0, l=1.0), [("M2", ("a", "a", "vdd", "vdd"))])
PTAP = Instance(GuardRing(kind="ptap"), [("GR1", ("vss",))])
NTAP = Instance(GuardRing(kind="ntap"), [("GR2", ("vdd",))])


@pytest.mark.parametrize("instances, message", [
    ((NFET,), "needs one p-tap ring net, the design has none"),
    ((NFET, PTAP, Instance(GuardRing(kind="ptap"), [("GR9", ("gnd",))])), "['gnd', 'vss']"),
    ((Instance(TransistorGroup(kind="nfet", w=1.0, l=1.0), [("M1", ("a", "a", "vss", "a"))]), PTAP),
     "an nfet's bulk is the substrate, net vss, not ['a']"),
    ((PFET, PTAP), "no n-tap ring on net vdd"),
    ((Instance(Pair(kind="pfet", w=1.0, l=1.0, multiplier=2),
               [("M5", ("a", "a", "vdd", "vdd")), ("M6", ("a", "a", "vdd", "tm"))]), PTAP, NTAP),
     "the bulks are ['tm', 'vdd']"),
    ((_string([("R1", ("a", "b", "vdd"))]), PTAP), "R1: the body of a poly resistor is the substrate"),
])
def test_bulks_that_cannot_be_drawn_fail(instances, message):
    with pytest.raises(layout.LayoutError, match=re.escape(message)):
        layout.check_bulks(_cell(*instances))
    assert layout.check_bulks(_cell(NFET, PFET, PTAP, NTAP)) == {
        "M1": ("substrate", "vss"), "M2": ("well", "vdd")}


def _design(tmp_path, edits):
    """A copy of the design file with the params line of the devices named changed."""
    text = DESIGN.read_text()
    for first, params in edits.items():
        pat = re.compile(r'^params = \{.*\}\n(members = \[\["' + first + '",)', re.M)
        text, n = pat.subn(lambda m: params + "\n" + m.group(1), text)
        assert n == 1, first
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


def _instances(gds):
    """{instance name: bbox in um} of the top cell's instances, and the layout."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell("cci_core")
    return {inst.cell.name: inst.dbbox() for inst in top.each_inst()}, ly


def _groups_apart(boxes):
    """No two of the floor plan's blocks overlap (a ring only with what it encloses)."""
    blocks = {n: b for n, b in boxes.items() if n != "cci_core_gr1"}
    inside = {n for n, b in blocks.items() for m, r in blocks.items()
              if m != n and "_gr" in m and r.contains(b.p1) and r.contains(b.p2)}
    outer = [n for n in blocks if n not in inside]
    for i, a in enumerate(outer):
        for b in outer[i + 1:]:
            assert not blocks[a].overlaps(blocks[b]), (a, b)
    return outer


def test_draws_the_gds(out):
    gds = layout.build("cci_core")
    assert gds == out / "gds" / "cci_core.gds" and gds.stat().st_size > 0
    assert (out / "mag" / "cci_core.mag").is_file()
    boxes, _ = _instances(gds)
    outer = _groups_apart(boxes)
    # the rings: p-tap around all and around each nfet group, n-tap on vdd and on tm
    assert {"cci_core_gr1", "cci_core_gr2", "cci_core_gr3", "cci_core_gr1_m1",
            "cci_core_gr1_m3"} <= set(boxes)
    assert {"cci_core_gr2", "cci_core_gr3", "cci_core_r1a", "cci_core_c1"} <= set(outer)
    for name in ("cci_core_m5", "cci_core_m11"):
        assert boxes["cci_core_gr2"].contains(boxes[name].center())
    assert boxes["cci_core_gr3"].contains(boxes["cci_core_m7"].center())
    # the string stands left of the left stack, the MiM right of the spines
    assert boxes["cci_core_r1a"].right < boxes["cci_core_gr3"].left
    assert boxes["cci_core_c1"].left > boxes["cci_core_gr3"].right


def _resistor_bodies(ly, cell):
    """(width, length) of each poly resistor body (the res id layer 66/13) of `cell`."""
    region = kdb.Region(ly.cell(cell).begin_shapes_rec(ly.layer(66, 13)))
    return sorted((round(p.bbox().width() * ly.dbu, 3), round(p.bbox().height() * ly.dbu, 3))
                  for p in region.each())


@pytest.mark.parametrize("params, bodies", [
    ('params = {kind = "xhigh_po", w = 0.69, l = 20.0, multiplier = 1, ratio = [5, 3]}', 8 * [(0.69, 20.0)]),
    ('params = {kind = "high_po", w = 0.35, l = 12.5, multiplier = 2, ratio = [1, 1]}', 4 * [(0.35, 12.5)]),
])
def test_the_string_follows_its_sizes(out, tmp_path, params, bodies):
    gds = layout.build("cci_core", _design(tmp_path, {"R1a": params}))
    boxes, ly = _instances(gds)
    assert _resistor_bodies(ly, "cci_core_r1a") == bodies
    _groups_apart(boxes)


# the left stack's blocks made small, so that each case's one edit makes its block the widest
# whatever sizes the sizer has put in the design file
SMALL = {"M3": 'params = {kind = "nfet", w = 2.0, l = 1.0, multiplier = 2, pattern = "ABBA"}',
         "M5": 'params = {kind = "pfet", w = 2.0, l = 0.5, multiplier = 2, pattern = "ABBA"}',
         "M7": 'params = {kind = "pfet", w = 2.0, l = 1.0, multiplier = 2, pattern = "ABBA"}',
         "M11": 'params = {kind = "pfet", w = 1.0, l = 4.0, multiplier = 1, ratio = [1, 2, 2], '
                'pattern = "interdigitated"}'}


@pytest.mark.parametrize("edits, widest", [
    # the widest block of the left stack first, in the middle (the mirror 1:2), last
    ({"M3": 'params = {kind = "nfet", w = 4.0, l = 1.0, multiplier = 8, pattern = "ABBA"}'},
     "cci_core_gr1_m3"),
    ({"M11": 'params = {kind = "pfet", w = 2.0, l = 8.0, multiplier = 4, ratio = [1, 2], '
             'pattern = "interdigitated"}'}, "cci_core_gr2"),
    ({"M7": 'params = {kind = "pfet", w = 8.0, l = 1.0, multiplier = 10, pattern = "ABBA"}'},
     "cci_core_gr3"),
])
def test_blocks_stay_apart_whichever_is_widest(out, tmp_path, edits, widest):
    path = _design(tmp_path, SMALL | edits)
    if "M11" in edits:      # a 1:2 mirror has no M13
        path.write_text(re.sub(r', \["M13", \["[a-z]+", "itail", "vdd", "vdd"\]\]', "", path.read_text()))
    boxes, _ = _instances(layout.build("cci_core", path))
    _groups_apart(boxes)
    stack = ["cci_core_gr1_m3", "cci_core_gr2", "cci_core_gr3"]
    assert max(stack, key=lambda n: boxes[n].width()) == widest
    for name in stack:      # the left stack's right edges line up
        assert boxes[name].right == pytest.approx(boxes[widest].right, abs=0.2)
    # the string left of the widest, the bottom group's ring's right edge under the left
    # stack's (Magic's boxes; the GDS adds implants and resistor markers up to 0.2 um)
    assert boxes["cci_core_r1a"].right < boxes[widest].left
    assert boxes["cci_core_gr1_m1"].right == pytest.approx(boxes[widest].right, abs=0.2)


# the follower loops' compensation and the pair's bypass, at the sizes of one study
COMPENSATION = """
[[core.device]]
primitive = "mim"
params = {w = 24.0, l = 10.3, multiplier = 1}
members = [["CC1", ["z1", "isnk1"]]]

[[core.device]]
primitive = "mim"
params = {w = 24.0, l = 10.3, multiplier = 1}
members = [["CC2", ["z2", "isnk2"]]]

[[core.device]]
primitive = "resistor"
params = {kind = "xhigh_po", w = 0.69, l = 5.0, multiplier = 1, ratio = [1]}
members = [["RZ1", ["ib1b", "z1", "vss"]]]

[[core.device]]
primitive = "resistor"
params = {kind = "xhigh_po", w = 0.69, l = 5.0, multiplier = 1, ratio = [1]}
members = [["RZ2", ["ib1a", "z2", "vss"]]]

[[core.device]]
primitive = "mim"
params = {w = 24.0, l = 8.3, multiplier = 1}
members = [["CB1", ["ta", "tb"]]]
"""
ROW = ["cci_core_rz2", "cci_core_cc2", "cci_core_rz1", "cci_core_cc1", "cci_core_cb1"]


def _ports(ly):
    """{port: x in um} of the labels on the spines' top ends."""
    top = ly.cell("cci_core")
    return {sh.text.string: sh.text.x * ly.dbu for li in ly.layer_indexes()
            for sh in top.shapes(li).each() if sh.is_text()}


@pytest.mark.parametrize("compensated", [True, False])
def test_the_row_under_the_mim_holds_the_compensation(out, tmp_path, compensated):
    cut = re.compile(r'\[\[core\.device\]\]\nprimitive = "(mim|resistor)"\nparams = [^\n]*\n'
                     r'members = \[\["(CC1|CC2|RZ1|RZ2|CB1)",[^\n]*\n\n?')
    path = tmp_path / "design.toml"
    path.write_text(cut.sub("", DESIGN.read_text()) + (COMPENSATION if compensated else ""))
    boxes, ly = _instances(layout.build("cci_core", path))
    _groups_apart(boxes)
    x = _ports(ly)
    assert x["ib1a"] < x["vdd"] < x["ib1b"] < x["itail"] < x["vc"] < x["vss"]
    pitch = x["ib1b"] - x["vdd"]
    if not compensated:
        assert not set(ROW) & set(boxes)
        assert [x["vdd"] - x["ib1a"], x["itail"] - x["ib1b"]] == pytest.approx([pitch, pitch])
        return
    # the row from the spines rightwards, under C1; z2's spine next to ib1a's, z1's next to ib1b's
    assert [boxes[n].left for n in ROW] == sorted(boxes[n].left for n in ROW)
    assert boxes["cci_core_rz2"].left > x["vss"]
    assert boxes["cci_core_c1"].bottom > max(boxes[n].top for n in ROW)
    assert [x["vdd"] - x["ib1a"], x["itail"] - x["ib1b"]] == pytest.approx([2 * pitch, 2 * pitch])


def test_floor_plan_without_its_primitive_fails(out, tmp_path):
    text = DESIGN.read_text()
    cut = re.compile(r'\[\[core\.device\]\]\nprimitive = "pair"\nparams = [^\n]*\nmembers = \[\["M3",[^\n]*\n')
    path = tmp_path / "design.toml"
    path.write_text(cut.sub("", text, count=1))
    with pytest.raises(layout.LayoutError, match="places M3, which the design does not draw"):
        layout.build("cci_core", path)


def test_primitive_outside_the_floor_plan_fails(out, tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(DESIGN.read_text() + '\n[[core.device]]\nprimitive = "group"\n'
                    'params = {kind = "nfet", w = 1.0, l = 1.0}\n'
                    'members = [["M20", ["vc", "vc", "vss", "vss"]]]\n')
    with pytest.raises(layout.LayoutError, match="the floor plan places no M20"):
        layout.build("cci_core", path)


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
