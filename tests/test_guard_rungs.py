"""Tap rungs across the core's guard rings (douprim::guard_rungs, douprim::guard_rung).

The reach logic (which rows a ring's taps reach, where rungs go, its two errors) is run in
plain tclsh from douprim/magic/common.tcl and guard.tcl, without Magic, at 200 internal
units a um (what douprim::setup finds on sky130A). One test draws the core with Magic
(python -m douprim.layout) twice, copies of the committed design whose tail mirror is 1:2:2
and 1:8:8 of 16/4 units, and reads the rings' tap, local interconnect and metal1 in the GDS with
KLayout.
Magic's DRC (LU.2, LU.3) is not run here; nothing is written under build/."""
import os
import re
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from douprim import ROOT
from douprim.cells import DESIGN, load
from douprim.layout import MAGIC_DIR

NTAP = {"kind": "ntap", "w": 0.5, "l": 0.5}
PTAP = {"kind": "ptap", "w": 0.5, "l": 0.5}
WIDE = 100.0    # rows this wide are out of the sides' reach: only taps below and above count


class RungError(Exception):
    """douprim::guard_rungs raised a Tcl error (its message)."""


def tcl(script, body):
    """Runs `body` in tclsh after douprim/magic/common.tcl and guard.tcl, at 200 internal
    units a um; returns its output lines. A missing tclsh, a crash, anything on stderr or
    output cut short fails the test."""
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH: the rung logic cannot be run"
    script.write_text(f"source {{{MAGIC_DIR / 'common.tcl'}}}\n"
                      f"source {{{MAGIC_DIR / 'guard.tcl'}}}\n"
                      f"set douprim::ipu 200\n{body}\nputs DONE\n")
    done = subprocess.run([tclsh, str(script)], capture_output=True, text=True, timeout=60)
    lines = done.stdout.splitlines()
    assert done.returncode == 0 and not done.stderr and lines[-1:] == ["DONE"], (
        f"tclsh failed on {script} (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return lines[:-1]


@pytest.fixture
def rungs(tmp_path):
    """rungs(rows, params) -> douprim::guard_rungs's tap bars, (x0, y0, x1, y1) in um each;
    rows are bboxes in um, stacked from the bottom. A Tcl error raises RungError."""
    count = iter(range(1000))

    def run(rows, params=NTAP):
        tcl_rows = " ".join("{" + " ".join(repr(float(v)) for v in r) + "}" for r in rows)
        tcl_params = " ".join(f"{k} {v}" for k, v in params.items())
        lines = tcl(tmp_path / f"rungs_{next(count)}.tcl",
                    f"set rows [lmap r {{{tcl_rows}}} {{lmap v $r {{douprim::i $v}}}}]\n"
                    f"if {{[catch {{douprim::guard_rungs $rows [dict create {tcl_params}]}} got]}} {{\n"
                    '    puts "ERROR [string map {\\n { }} $got]"\n'
                    "} else {\n"
                    '    foreach b $got { puts "RUNG [douprim::um $b]" }\n'
                    "}")
        if lines[:1] and lines[0].startswith("ERROR "):
            assert len(lines) == 1, lines
            raise RungError(lines[0][len("ERROR "):])
        bars = []
        for line in lines:
            assert line.startswith("RUNG "), line
            bars.append(tuple(float(v) for v in line.split()[1:]))
        return bars

    return run


def same(got, want):
    assert len(got) == len(want), got
    for g, w in zip(got, want):
        assert g == pytest.approx(w, abs=1e-9), got


def mirrored(rows):
    """The stack upside down (y -> -y), still given from the bottom."""
    return [(x0, -y1, x1, -y0) for x0, y0, x1, y1 in reversed(rows)]


# The rows douprim::stack hands each ring of the core as it was drawn before its re-size for
# bandwidth (um, the group's frame: right edges at x = 0), as Magic drew them when this test was
# written; a fixed case of the reach logic now.
VDD_M5 = (-15.03, 0.0, 0.0, 20.555)          # M5/M6, under the tail mirror
VDD_GAP = 1.5
TODAY = {
    "bottom group (M1, M2, M9/M10)": ([(-27.11, 0.0, 0.0, 2.85), (-27.11, 4.35, 0.0, 7.2),
                                       (-84.19, 8.7, 0.0, 27.05)], PTAP),
    "M3/M4": ([(-4.03, 0.0, 0.0, 12.51)], PTAP),
    "vdd (M5/M6, M11-M13 1:2:2)": ([VDD_M5, (-26.71, 22.055, 0.0, 41.17)], NTAP),
    "M7/M8": ([(-95.83, 0.0, 0.0, 12.555)], NTAP),
}


def vdd_rows(mirror_w, gap=VDD_GAP):
    """The vdd ring's two rows with the tail mirror's row `mirror_w` um wide."""
    y0 = VDD_M5[3] + gap
    return [VDD_M5, (-mirror_w, y0, 0.0, y0 + 41.17 - 22.055)]


@pytest.mark.parametrize("ring", TODAY)
def test_todays_rings_need_no_rung(rungs, ring):
    rows, params = TODAY[ring]
    assert rungs(rows, params) == []


def test_a_narrow_row_just_inside_and_just_past_the_sides_reach(rungs):
    # M5/M6 spans the ring's middle: its farthest point is half the span between the sides'
    # contact rows (0.665 um out of the rows), 14.5 um when the mirror row is 27.67 um wide
    assert rungs(vdd_rows(27.67)) == []
    same(rungs(vdd_rows(27.68)), [(-28.68, 21.055, 1.0, 21.555)])
    # the 1:8:8 tail mirror of the trial design: the same rung, across its whole width
    same(rungs(vdd_rows(91.99)), [(-92.99, 21.055, 1.0, 21.555)])


# Rows too wide for the sides, each case with the rungs it needs (bars in um).
CASES = {
    # a thin row under a tall top row: the top row needs a tap just below it
    "below": ([(0, 0, WIDE, 2), (0, 3.5, WIDE, 30)], [(-1, 2.5, WIDE + 1, 3)]),
    # a tall bottom row under a thin one: a rung just above it
    "above": ([(0, 0, WIDE, 26.5), (0, 28, WIDE, 30)], [(-1, 27, WIDE + 1, 27.5)]),
    # a tall row between two thin ones, reached by neither end of the ring alone
    "both": ([(0, 0, WIDE, 10), (0, 11.5, WIDE, 39), (0, 40.5, WIDE, 50.5)],
             [(-1, 10.5, WIDE + 1, 11), (-1, 39.5, WIDE + 1, 40)]),
    "trial vdd": (vdd_rows(91.99), [(-92.99, 21.055, 1.0, 21.555)]),
}


@pytest.mark.parametrize("case", CASES)
def test_rungs_below_above_and_on_both_sides(rungs, case):
    rows, want = CASES[case]
    same(rungs(rows), want)


@pytest.mark.parametrize("case", CASES)
def test_the_stack_upside_down_gets_its_rungs_upside_down(rungs, case):
    rows, want = CASES[case]
    same(rungs(mirrored(rows)), mirrored(want))


def test_a_row_either_rung_would_reach_gets_the_one_below(rungs):
    # the middle row is 13.4 um from a rung below and 13.2 um from one above: the first that
    # reaches is taken (below), not the nearer, so upside down the rung goes the other way
    rows = [(0, 0, WIDE, 2), (0, 3.5, WIDE, 25), (0, 26.5, WIDE, 29)]
    same(rungs(rows), [(-1, 2.5, WIDE + 1, 3)])
    same(rungs(mirrored(rows)), [(-1, -26, WIDE + 1, -25.5)])


@pytest.mark.parametrize("case", CASES)
def test_rows_given_top_first_get_the_same_rungs(rungs, case):
    rows, want = CASES[case]
    same(rungs(rows[::-1]), want)


def test_just_inside_and_just_past_the_reach_of_the_taps_below_and_above(rungs):
    # a tall top row over a rung: 14.5 um from the rung's contacts to its top, then 0.005 more
    bottom = (0, 0, WIDE, 2)
    assert len(rungs([bottom, (0, 3.5, WIDE, 31.17)])) == 1
    with pytest.raises(RungError, match=r"row 1 \(0\.0 3\.5 100\.0 31\.175 um\) is out of the "
                                        r"taps' reach even with rungs on both sides"):
        rungs([bottom, (0, 3.5, WIDE, 31.175)])
    # a row between two rungs, 27.67 um tall (14.5 um from either), then 0.005 um taller
    same(rungs([(0, 0, WIDE, 10), (0, 11.5, WIDE, 39.17), (0, 40.67, WIDE, 50.67)]),
         [(-1, 10.5, WIDE + 1, 11), (-1, 39.67, WIDE + 1, 40.17)])
    with pytest.raises(RungError, match=r"row 1 \(0\.0 11\.5 100\.0 39\.175 um\) is out of"):
        rungs([(0, 0, WIDE, 10), (0, 11.5, WIDE, 39.175), (0, 40.675, WIDE, 50.675)])
    # one row alone, reached from the ring's bottom and top, then not
    assert rungs([(0, 0, WIDE, 27.67)]) == []
    with pytest.raises(RungError, match=r"row 0 \(0\.0 0\.0 100\.0 27\.675 um\) is out of"):
        rungs([(0, 0, WIDE, 27.675)])


def test_a_gap_too_narrow_for_a_rung_fails(rungs):
    # the trial's vdd rows 0.005 um closer than the floor plan's 1.5 um
    with pytest.raises(RungError, match=r"rows 0 and 1 need a tap rung between them, but are "
                                        r"1\.495 um apart; a rung needs 1\.5 um"):
        rungs(vdd_rows(91.99, gap=1.495))
    # a ring 0.6 um wide needs 1.6 um, more than the floor plan's gap; with it, a rung 0.6 wide
    wide_ring = NTAP | {"w": 0.6}
    with pytest.raises(RungError, match=r"but are 1\.5 um apart; a rung needs 1\.6 um"):
        rungs(vdd_rows(91.99), wide_ring)
    same(rungs(vdd_rows(91.99, gap=1.6), wide_ring), [(-93.09, 21.055, 1.1, 21.655)])


@pytest.mark.parametrize("rows", [[], [(0, 0, WIDE)]], ids=["no rows", "three numbers"])
def test_garbled_rows_fail(rungs, rows):
    with pytest.raises(RungError):
        rungs(rows)


@pytest.mark.parametrize("a, b, lo, hi, want", [
    (0, 1, -1, 9, 2), (7, 8, -1, 9, 2),     # below the midpoint, above it (farthest end)
    (3, 5, -1, 9, 5), (4, 4, -1, 9, 5),     # over the midpoint: half the span
])
def test_far_picks_the_farthest_point(tmp_path, a, b, lo, hi, want):
    (got,) = tcl(tmp_path / "far.tcl", f"puts [douprim::far {a} {b} {lo} {hi}]")
    assert float(got) == want


# The tail mirror of 16/4 units, 1:2:2 (as drawn before the re-size: no rung) and 1:8:8 (the layout
# trial's: a rung); everything else is the committed design's (its split tail: M12 on ta, M13 on tb).
TAIL = '''[[core.device]]
primitive = "mirror"
params = {{kind = "pfet", w = 16.0, l = 4.0, multiplier = 1, ratio = [1, {k}, {k}], pattern = "interdigitated"}}
members = [["M11", ["itail", "itail", "vdd", "vdd"]], ["M12", ["ta", "itail", "vdd", "vdd"]], ["M13", ["tb", "itail", "vdd", "vdd"]]]
'''
RINGS = {"cci_core_gr1", "cci_core_gr1_m1", "cci_core_gr1_m3", "cci_core_gr2", "cci_core_gr3"}
LAYERS = {"tap": (65, 44), "li": (67, 20), "met1": (68, 20)}


def tail_design(tmp_path, k: int):
    """The committed design with the tail mirror's block replaced by TAIL at 1:k:k."""
    block = re.compile(r'^\[\[core\.device\]\]\nprimitive = "mirror"\nparams = [^\n]*\n'
                       r'members = \[\["M11",[^\n]*\n', re.M)
    text, n = block.subn(lambda m: TAIL.format(k=k), DESIGN.read_text())
    assert n == 1, "no tail mirror block (M11) in the design file"
    path = tmp_path / f"tail_1_{k}_{k}.toml"
    path.write_text(text)
    mirror = next(i.primitive for i in load(path).instances if i.names[0] == "M11")
    assert tuple(mirror.ratio) == (1, k, k)
    return path


@pytest.fixture
def trial_design(tmp_path):
    return tail_design(tmp_path, 8)


@pytest.fixture
def narrow_design(tmp_path):
    return tail_design(tmp_path, 2)


def draw(design, out):
    done = subprocess.run([sys.executable, "-m", "douprim.layout", "cci_core", "--design", str(design),
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 0, done.stdout + done.stderr
    ly = kdb.Layout()
    ly.read(str(out / "gds" / "cci_core.gds"))
    return ly


def holes(ly, inst, layer):
    """Hole bboxes (um, the top cell's coordinates, bottom first) of one ring's layer, which
    must be one polygon."""
    region = kdb.Region(inst.cell.begin_shapes_rec(ly.layer(*layer))).merged().transformed(inst.trans)
    polys = list(region.each())
    assert len(polys) == 1, (inst.cell.name, layer, len(polys))
    return sorted((kdb.Polygon(list(polys[0].each_point_hole(i))).bbox().to_dtype(ly.dbu)
                   for i in range(polys[0].holes())), key=lambda b: b.bottom)


def test_the_1_8_8_tail_mirror_draws_one_rung_across_the_vdd_ring(tmp_path, trial_design, narrow_design):
    ring = next(i.primitive for i in load(trial_design).instances if i.names[0] == "GR2")
    drawn = {}
    for name, design in [("narrow", narrow_design), ("trial", trial_design)]:
        ly = draw(design, tmp_path / name)
        insts = {i.cell.name: i for i in ly.cell("cci_core").each_inst()}
        assert RINGS <= set(insts), sorted(insts)
        for cell in RINGS:      # every ring one closed piece; the trial's vdd ring split in two
            for layer in LAYERS.values():
                want = 2 if (name, cell) == ("trial", "cci_core_gr2") else 1
                assert len(holes(ly, insts[cell], layer)) == want, (name, cell, layer)
        drawn[name] = ly, insts
    # the trial's rung: in the gap between M5/M6 and the mirror, l um clear of both, w um
    # tall, across the whole ring (its two holes side by side), contacted along its length
    ly, insts = drawn["trial"]
    gr2 = insts["cci_core_gr2"]
    low, high = holes(ly, gr2, LAYERS["tap"])
    m5, m11 = insts["cci_core_m5"].dbbox(), insts["cci_core_m11"].dbbox()
    assert low.top == pytest.approx(m5.top + ring.l, abs=1e-3)
    assert high.bottom == pytest.approx(m11.bottom - ring.l, abs=1e-3)
    assert high.bottom - low.top == pytest.approx(ring.w, abs=1e-3)
    assert (low.left, low.right) == pytest.approx((high.left, high.right), abs=1e-3)
    bar = kdb.Region(kdb.DBox(low.left, low.top, low.right, high.bottom).to_itype(ly.dbu))
    for layer in [(66, 44), (67, 44)]:      # licon, mcon
        cuts = kdb.Region(gr2.cell.begin_shapes_rec(ly.layer(*layer))).transformed(gr2.trans) & bar
        span = cuts.bbox().to_dtype(ly.dbu)
        assert cuts.count() > 100, layer
        assert span.left - low.left < 0.5 and low.right - span.right < 0.5, (layer, span)
