"""The first KLayout ring check: synthetic layouts that pass and fail, then the core's GDS."""
from pathlib import Path

import klayout.db as kdb
import pytest

from douprim import ringcheck
from douprim.ringcheck import RingError

ROOT = Path(__file__).resolve().parent.parent
UM = 1000  # dbu per um at 0.001


def _gds(tmp_path, ring=True, gap=False, contacts=("left", "right", "top", "bottom"),
         device_at=(5, 5), nwell_over_ring=False, name="t.gds"):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("c")
    L = {k: ly.layer(*v) for k, v in dict(tap=ringcheck.TAP, diff=ringcheck.DIFF, licon=ringcheck.LICON,
                                            nwell=ringcheck.NWELL).items()}
    if ring:
        outer = kdb.Region(kdb.Box(0, 0, 12 * UM, 12 * UM))
        inner = kdb.Region(kdb.Box(1 * UM, 1 * UM, 11 * UM, 11 * UM))
        r = outer - inner
        if gap:
            r -= kdb.Region(kdb.Box(5 * UM, -UM, 6 * UM, 2 * UM))
        top.shapes(L["tap"]).insert(r)
        spots = {"left": (0.3, 6), "right": (11.5, 6), "bottom": (6, 0.3), "top": (6, 11.5)}
        for side in contacts:
            x, y = spots[side]
            top.shapes(L["licon"]).insert(kdb.Box(int(x * UM), int(y * UM), int(x * UM) + 170, int(y * UM) + 170))
        if nwell_over_ring:
            top.shapes(L["nwell"]).insert(kdb.Box(-UM, -UM, 13 * UM, 13 * UM))
    x, y = device_at
    top.shapes(L["diff"]).insert(kdb.Box(int(x * UM), int(y * UM), int((x + 2) * UM), int((y + 1) * UM)))
    path = tmp_path / name
    ly.write(str(path))
    return path


def test_closed_contacted_ring_around_the_device_passes(tmp_path):
    assert "closed p-tap ring" in ringcheck.check(_gds(tmp_path), "c")


def test_ring_with_a_gap_fails(tmp_path):
    with pytest.raises(RingError, match="no closed p-tap ring"):
        ringcheck.check(_gds(tmp_path, gap=True), "c")


def test_device_outside_the_ring_fails(tmp_path):
    with pytest.raises(RingError, match="no closed p-tap ring encloses all"):
        ringcheck.check(_gds(tmp_path, device_at=(20, 5)), "c")


def test_device_just_inside_and_just_across_the_ring_edge(tmp_path):
    ringcheck.check(_gds(tmp_path, device_at=(1.0, 5), name="in.gds"), "c")      # touches the hole's edge
    with pytest.raises(RingError):
        ringcheck.check(_gds(tmp_path, device_at=(0.999, 5), name="out.gds"), "c")


def test_a_side_without_contacts_fails(tmp_path):
    with pytest.raises(RingError, match="no contact on its top side"):
        ringcheck.check(_gds(tmp_path, contacts=("left", "right", "bottom")), "c")


def test_an_ntap_ring_is_no_ptap_ring(tmp_path):
    with pytest.raises(RingError, match="no p-tap"):
        ringcheck.check(_gds(tmp_path, nwell_over_ring=True), "c")


def test_missing_file_cell_or_ring_fails(tmp_path):
    with pytest.raises(RingError, match="no layout file"):
        ringcheck.check(tmp_path / "none.gds", "c")
    with pytest.raises(RingError, match="has no cell"):
        ringcheck.check(_gds(tmp_path), "other")
    with pytest.raises(RingError, match="no p-tap"):
        ringcheck.check(_gds(tmp_path, ring=False, name="bare.gds"), "c")
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"not a layout")
    with pytest.raises(RingError, match="cannot be read"):
        ringcheck.check(bad, "c")


def test_the_core_has_a_closed_tap_ring_around_its_devices():
    gds = ROOT / "build" / "gds" / "cci_core.gds"
    assert gds.is_file(), "build/gds/cci_core.gds is missing: run make first"
    assert "closed p-tap ring" in ringcheck.check(gds, "cci_core")
