# ---------------------------------------------------------------------------
# test_spice.py   corners, headers, values and runs of our ngspice
# ---------------------------------------------------------------------------
import pytest

from douprim import spice


def test_corners_are_the_locked_seven():
    c = spice.corners()
    assert list(c) == ["tt", "ss_hot_rchigh", "ss_cold_rclow", "ff_hot_rclow", "ff_cold_rchigh",
                       "sf_cold", "fs_hot"]
    assert c["ss_cold_rclow"] == {"process": "ss", "vdd": 1.8, "temp": -40.0, "res": "low", "cap": "low"}


def test_a_locked_corner_by_its_name_is_the_table_s():
    assert spice.corner("tt") == spice.corners()["tt"]
    assert spice.corner("ss_cold_rclow") == spice.corners()["ss_cold_rclow"]


def test_a_supply_crossing_keeps_its_corner_and_sets_vdd():
    locked = spice.corners()["ff_hot_rclow"]
    got = spice.corner("ff_hot_rclow@1.62")
    assert got == dict(locked, vdd=1.62)
    assert got["process"] == "ff" and got["temp"] == locked["temp"] and locked["vdd"] == 1.8


@pytest.mark.parametrize("name, vdd", [("tt@0.5", 0.5), ("tt@2.5", 2.5), ("sf_cold@1.98", 1.98)])
def test_a_supply_just_inside_the_range_passes(name, vdd):
    assert spice.corner(name)["vdd"] == vdd


@pytest.mark.parametrize("name, why", [
    ("nokit@1.8", "no corner 'nokit'"),
    ("nokit", "no corner 'nokit'"),
    ("tt@abc", "is not a number of V"),
    ("tt@", "is not a number of V"),
    ("tt@1.8@1.8", "is not a number of V"),
    ("tt@3.0", "outside 0.5-2.5 V"),
    ("tt@0.4", "outside 0.5-2.5 V"),
    ("tt@2.51", "outside 0.5-2.5 V"),
    ("tt@0.49", "outside 0.5-2.5 V"),
    ("tt@nan", "outside 0.5-2.5 V"),
    ("tt@inf", "outside 0.5-2.5 V"),
])
def test_an_unknown_corner_or_a_garbled_or_out_of_range_supply_fails(name, why):
    with pytest.raises(spice.SimError, match=why):
        spice.corner(name)


def test_base_is_the_locked_corner_of_either_form():
    assert spice.base("tt") == "tt"
    assert spice.base("ff_hot_rclow@1.62") == "ff_hot_rclow"


def test_a_supply_crossing_s_header_sets_its_vdd_only():
    h = spice.header(spice.corner("ff_hot_rclow@1.62"))
    locked = spice.header(spice.corners()["ff_hot_rclow"])
    assert h.endswith(".param vdd=1.62\n")
    assert h.replace(".param vdd=1.62", ".param vdd=1.8") == locked


def test_header_swaps_the_passive_corner():
    h = spice.header(spice.corners()["ff_cold_rchigh"])
    assert "parameters_fet_ff.spice" in h and "parameters_res_high.spice" in h
    assert "parameters_cap_high.spice" in h and "res_high__cap_high.spice" in h
    assert "res_nom" not in h and ".temp -40" in h and ".param vdd=1.8" in h
    tt = spice.header(spice.corners()["tt"])
    assert "parameters_res_nom.spice" in tt and ".temp 27" in tt


def test_header_refuses_res_without_cap():
    with pytest.raises(spice.SimError, match="together"):
        spice.header({"process": "tt", "vdd": 1.8, "temp": 27, "res": "low", "cap": "typ"})


def test_values_parse_only_number_lines():
    text = "v(a) = 1.5e-01\n@m.x1.m1[vds] = -2\nnoise = nan\nfoo bar = 3\ni(vout) =  -9.0e-07  \n"
    assert spice.values(text) == {"v(a)": 0.15, "@m.x1.m1[vds]": -2.0, "i(vout)": -9e-07}


def test_run_returns_values_and_fails_on_a_missing_one(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert spice.run(deck, tmp_path / "ok", ["v(b)"])["v(b)"] == pytest.approx(0.5)
    with pytest.raises(spice.SimError, match="printed no value"):
        spice.run(deck, tmp_path / "miss", ["v(c)"])


def test_run_fails_on_an_ngspice_error(tmp_path):
    deck = "* bad\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nosuchnode)\n.endc\n.end\n"
    with pytest.raises(spice.SimError, match="error"):
        spice.run(deck, tmp_path / "bad", [])
