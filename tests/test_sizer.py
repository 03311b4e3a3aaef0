# ---------------------------------------------------------------------------
# test_sizer.py   tests of the core sizer
# ---------------------------------------------------------------------------
"""The core sizer's closed forms, picks and limits (douprim.sizer), on the committed data files.

The search itself (make size, about 20 s on four processes) is not run here; the committed design
file is held to the sizer's build of the choice it records instead."""
import math
from dataclasses import replace

import pytest

from douprim import ROOT, acm, cells
from douprim.sizer import bias as sz_bias, bias_report as sz_bias_report, cli as sz_cli
from douprim.sizer import core as sz_core, core_report as sz_core_report, core_search as sz_search
from douprim.sizer import data as sz_data, devices as sz_devices
from douprim.sizer import SizerError


@pytest.fixture(scope="module")
def data():
    return sz_data.load()


@pytest.fixture(scope="module")
def chosen(data):
    ch = sz_search.read_choice()
    d = sz_search.build(data, ch)
    return ch, d, sz_core.judge(data, d)


# -- inputs --------------------------------------------------------------------------------------
SPEC = "row,class,quantity,min,max,unit,conditions\nfu,binding,x,28,52,kHz,\nim3,binding,x,,-40,dBc,\n" \
       "offset,binding,x,,100,nA,\nidd,binding,x,,50,uA,\nregions,binding,x,0,,mV,\n"


def test_spec_is_read_with_its_bounds(tmp_path):
    p = tmp_path / "t.csv"
    p.write_text(SPEC)
    spec = sz_data.read_spec(p)
    assert (spec["fu"].lo, spec["fu"].hi, spec["regions"].lo, spec["offset"].hi) == (28, 52, 0, 100)
    assert sz_data.window(spec) == (28e3, 52e3)


@pytest.mark.parametrize("text, message", [
    (None, "no specification table"),
    (SPEC.replace("offset,binding,x,,100,nA,\n", ""), "needs row 'offset'"),
    (SPEC.replace(",28,52,", ",28,fifty,"), "not a number"),
    (SPEC.replace(",28,52,", ",28,,"), "lacks its bound"),
    (SPEC.replace("row,class", "rows,class"), "columns"),
])
def test_a_missing_or_garbled_spec_fails(tmp_path, text, message):
    p = tmp_path / "t.csv"
    if text is not None:
        p.write_text(text)
    with pytest.raises(SizerError, match=message):
        sz_data.read_spec(p)


AVT = ("# fixture\ndevice,w_um,l_um,pairs,sigma_dvgs_mv,avt_mv_um,seeds\nnfet,5,1,240,2,3.5,1\nnfet,0.5,8,240,3,4.9,1\n"
       "pfet,5,1,240,3,6.2,1\npfet,5,4,240,2,5.8,1\npfet,0.5,8,240,4,5.7,1\n")


def test_avt_takes_the_largest_of_each_width_class_in_either_order(tmp_path):
    p = tmp_path / "a.csv"
    p.write_text(AVT)
    a = sz_data.read_avt(p)
    assert a[("pfet", "wide")] == 6.2 and a[("nfet", "narrow")] == 4.9
    lines = AVT.splitlines()
    p.write_text("\n".join(lines[:4] + [lines[5], lines[4]] + lines[6:]) + "\n")     # 5.8 before 6.2
    assert sz_data.read_avt(p)[("pfet", "wide")] == 6.2


@pytest.mark.parametrize("edit, message", [
    (lambda t: None, "no mismatch fixture"),
    (lambda t: t.replace("nfet,0.5,8,240,3,4.9,1\n", ""), "no A_VT for a narrow nfet"),
    (lambda t: t.replace("6.2", "6,2"), "has 8 values, not 7"),
    (lambda t: t.replace("seeds", "seed"), "columns differ"),
    (lambda t: t.replace("6.2", "six"), "not a number"),
    (lambda t: t.replace("3.5", "-3.5"), "not physical"),
])
def test_a_missing_or_garbled_avt_fixture_fails(tmp_path, edit, message):
    p = tmp_path / "a.csv"
    text = edit(AVT)
    if text is not None:
        p.write_text(text)
    with pytest.raises(SizerError, match=message):
        sz_data.read_avt(p)


# -- picks, both orders ----------------------------------------------------------------------------
@pytest.mark.parametrize("rows", [[{"c": "a", "fu": 30.0}, {"c": "b", "fu": 50.0}],
                                  [{"c": "b", "fu": 50.0}, {"c": "a", "fu": 30.0}]])
def test_lowest_and_highest_in_either_order(rows):
    assert sz_devices.lowest(rows, "fu")["c"] == "a" and sz_devices.highest(rows, "fu")["c"] == "b"


def test_picks_of_nothing_fail():
    with pytest.raises(SizerError):
        sz_devices.lowest([], "fu")
    with pytest.raises(SizerError):
        sz_devices.highest([], "fu")


def test_spread_just_past_the_window_fails():
    lo, hi = 28e3, 52e3
    inside = [{"fu": 28e3}, {"fu": 52e3}]
    outside = [{"fu": 28e3}, {"fu": 52e3 * 1.0001}]
    assert sz_core.spread_ok(inside, lo, hi)[0]
    assert not sz_core.spread_ok(outside, lo, hi)[0]
    assert sz_core.spread_ok(outside, lo, hi)[1] == pytest.approx(52 / 28 * 1.0001)


def test_centring_by_hand():
    # spread 20-80 kHz: geometric middle 40 kHz; the window's is sqrt(28 * 52) = 38.158 kHz
    assert sz_core.centre_scale([{"fu": 20e3}, {"fu": 80e3}], 28e3, 52e3) == pytest.approx(math.sqrt(28 * 52) / 40)


@pytest.mark.parametrize("order", [0, 1])
def test_least_stack_margin_in_either_order(order):
    a = {"corner": "tt", "flat": 1.0, "iout": 1e-6, "iin": 0.0, "margins": {"M3": 0.20, "M7": 0.05}}
    b = {"corner": "fs_hot", "flat": 0.8, "iout": 0.5e-6, "iin": 0.0, "margins": {"M3": 0.04, "M7": 0.30}}
    cases = [a, b] if order == 0 else [b, a]
    label, dev, m = sz_core.least_margin(cases)
    assert (dev, m) == ("M3", 0.04) and label.startswith("fs_hot")


def test_a_shunt_that_stops_conducting_is_the_least_margin():
    a = {"corner": "tt", "flat": 1.0, "iout": 1e-6, "iin": 0.0, "margins": {"M3": 0.2, "M6 conducts": 0.4}}
    assert sz_core.least_margin([a])[1] == "M3"                 # a positive fraction is no voltage margin
    b = dict(a, margins={"M3": 0.2, "M6 conducts": -0.01})
    assert sz_core.least_margin([b])[1:] == ("M6 conducts", -0.01)
    with pytest.raises(SizerError):
        sz_core.least_margin([])


def _verdict(ok, area, spread=0.1, short=0.0):
    v = sz_core.Verdict(design=None, area_silicon=area, current=1.0)
    v.slack = {"spread": spread, "offset": short}
    if not ok:
        v.fails = ["x"]
    return v


@pytest.mark.parametrize("flip", [False, True])
def test_better_prefers_a_design_that_meets_everything_then_less_area(flip):
    good, bad = _verdict(True, 900.0), _verdict(False, 100.0, short=-0.1)
    small, large = _verdict(True, 100.0), _verdict(True, 900.0)
    pairs = [(good, bad), (small, large)]
    for win, lose in pairs:
        a, b = (lose, win) if flip else (win, lose)
        assert sz_search.better(win, lose) and not sz_search.better(lose, win)
        assert sz_search.better(a, None)


def test_better_among_misses_prefers_a_fitting_spread_then_a_smaller_shortfall():
    fits = _verdict(False, 900.0, spread=0.01, short=-0.5)
    over = _verdict(False, 100.0, spread=-0.01, short=0.0)
    assert sz_search.better(fits, over) and not sz_search.better(over, fits)
    near = _verdict(False, 900.0, short=-0.1)
    far = _verdict(False, 100.0, short=-0.2)
    assert sz_search.better(near, far) and not sz_search.better(far, near)


# -- closed forms by hand ------------------------------------------------------------------------------
def test_tanh_im3_by_hand():
    # n 1.5 at 27 C: 2 n phi_t = 3 * 0.0258649 = 77.595 mV; amp = 0.2 of it: (1/4)(0.2)^2 = 0.01, -40 dBc;
    # degenerated by D = 2: divided by 8, -40 - 18.06 = -58.06 dBc
    scale = 2 * 1.5 * acm.phi_t(27.0)
    assert sz_core.im3_tanh_dbc(0.2 * scale, 1.5, 27.0, 1.0) == pytest.approx(-40.0, abs=1e-9)
    assert sz_core.im3_tanh_dbc(0.2 * scale, 1.5, 27.0, 2.0) == pytest.approx(-40.0 - 20 * math.log10(8), abs=1e-9)
    # colder is worse at the same amplitude (phi_t smaller)
    assert sz_core.im3_tanh_dbc(0.01, 1.5, -40.0, 1.0) > sz_core.im3_tanh_dbc(0.01, 1.5, 27.0, 1.0)


def test_square_law_im3_by_hand():
    # 3 (10 mV)^2 / (32 (0.2 V)^2) = 3e-4 / 1.28 = 2.34375e-4: -72.60 dBc
    assert sz_core.im3_square_dbc(0.01, 0.2, 1.0) == pytest.approx(20 * math.log10(2.34375e-4), abs=1e-9)


@pytest.mark.parametrize("args", [(0.0, 1.5, 27.0, 1.0), (0.01, 0.0, 27.0, 1.0), (0.01, 1.5, 27.0, 0.9)])
def test_im3_outside_its_domain_fails(args):
    with pytest.raises(SizerError):
        sz_core.im3_tanh_dbc(*args)


def test_card_tc_by_hand(data):
    # tc1 -2.47e-3, tc2 2.7e-6, tnom 25 C at 85 C: 1 - 0.1482 + 0.00972 = 0.86152
    k = data.kit["tt"]
    assert (k.xhigh_tc1, k.xhigh_tc2, k.xhigh_tnom) == (-2.47e-3, 2.7e-6, 25.0)
    assert sz_devices.xhigh_tc_factor(k, 85.0) == pytest.approx(1 - 0.1482 + 0.00972)


def test_ptat_tail_is_one_at_tt_and_the_card_tc_raises_it_when_hot(data):
    assert sz_devices.tail_scale(data, "tt", True) == pytest.approx(1.0)
    assert sz_devices.tail_scale(data, "tt", False) == pytest.approx(1.0)
    # the string's R falls with temperature by the card, so a PTAT current over it rises further
    assert sz_devices.tail_scale(data, "fs_hot", True) > sz_devices.tail_scale(data, "fs_hot", False) > 1.0
    assert sz_devices.tail_scale(data, "sf_cold", True) < sz_devices.tail_scale(data, "sf_cold", False) < 1.0
    with pytest.raises(SizerError):
        sz_devices.tail_law(data, "tt", True, 1.1)


def test_k_core_is_the_product_of_its_terms(data, chosen):
    _, d, _ = chosen
    t = sz_core.fu_terms(data, "tt", d, True)
    assert t["k_core"] == pytest.approx(d.ratio * t["drift"] * t["gm_deg"] / (t["n"] * t["c"]))
    assert t["fu"] == pytest.approx(2 * d.m_sub * t["k_core"] / (2 * math.pi))
    assert t["gm_deg"] == pytest.approx(t["gm7"] / (1 + sz_devices.row(data, "tt", d.pair).n_vsb * t["gm7"] * t["r"] / 2))
    # output over input: (W2/L2)/(W1/L1)
    assert d.ratio == pytest.approx((d.m2.w / d.m2.l) / (d.m1.w / d.m1.l))


def test_offset_of_the_block_is_the_core_s_over_root_two(data, chosen):
    _, d, v = chosen
    o = v.offset
    assert o["core_sigma_a"] == pytest.approx(o["gms1"] * o["vos_v"])
    assert o["block_3sigma_a"] == pytest.approx(3 * o["core_sigma_a"] / math.sqrt(2))
    pair = math.sqrt(2) * data.avt[("pfet", "wide")] * 1e-9 / math.sqrt(d.pair.area * 1e-12)
    assert o["terms_v"]["pair"] == pytest.approx(pair)


# -- each limit, just past it ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, key, attr", [
    ("OFFSET_TARGET_NA", "offset", lambda v: v.offset["block_3sigma_a"] * 1e9),
    ("VDS1_MAX_V", "vDS1", lambda v: sz_devices.highest(v.lin, "vds1")["vds1"]),
    ("IM3_PAIR_TARGET_DBC", "pair IM3", lambda v: sz_devices.highest(v.lin, "im3_tanh")["im3_tanh"]),
    ("C_MAX_F", "C ", lambda v: v.c_total),
    ("REGION_MARGIN_V", "stack margin", lambda v: v.stack_least[2]),
])
def test_each_condition_just_past_its_limit(data, chosen, monkeypatch, name, key, attr):
    _, d, v = chosen
    x = attr(v)
    lower_is_worse = name == "REGION_MARGIN_V"
    eps = 1e-6 * abs(x)
    # the limit just on the safe side of the design's value: met; just on the other side: failed
    monkeypatch.setattr(sz_core, name, x - eps if lower_is_worse else x + eps)
    assert not any(f.startswith(key) for f in sz_core.judge(data, d).fails)
    monkeypatch.setattr(sz_core, name, x + eps if lower_is_worse else x - eps)
    assert any(f.startswith(key) for f in sz_core.judge(data, d).fails)


def test_a_spread_over_the_window_is_a_failure(data, chosen, monkeypatch):
    _, d, v = chosen
    lo, hi = sz_data.window(data.spec)
    fake = dict(data.spec)
    fake["fu"] = replace(data.spec["fu"], hi=lo * v.spread_tc * 0.9999 / 1e3)
    assert any(f.startswith("f_u spread") for f in sz_core.judge(replace(data, spec=fake), d).fails)


# -- the design file -----------------------------------------------------------------------------------
def test_committed_design_is_the_build_of_its_recorded_choice(data, chosen):
    ch, d, v = chosen
    again, v2, bv, _ = sz_bias.bias_stage(data, ch)
    assert again == ch                        # a second bias stage on the committed design changes nothing
    assert sz_cli.design_text(v2, ch, bv) == (ROOT / "design" / "integrator.toml").read_text()
    assert sz_bias.read_bias() == bv.bias


def test_the_bias_stage_settles_from_the_search_s_uncentred_choice_on_the_committed_files(data, chosen):
    """make size hands the bias stage the search's choice (c_scale 1); the stage settles on the
    committed choice, and its last pass writes the committed design file and bias report (the same
    as --bias-only, which starts from the committed choice)."""
    ch, _, _ = chosen
    won, v, bv, tried = sz_bias.settled_bias_stage(data, replace(ch, c_scale=1.0))
    assert won == ch
    assert sz_cli.design_text(v, won, bv) == (ROOT / "design" / "integrator.toml").read_text()
    report = sz_bias_report.bias_report(data, v.design, bv, tried, won.c_scale)
    assert report == (ROOT / "docs" / "bias-sizing.md").read_text()


@pytest.mark.parametrize("changes, settles", [(0, True), (2, True), (3, False)])
def test_a_bias_stage_that_keeps_changing_the_choice_fails(data, chosen, monkeypatch, changes, settles):
    """SETTLE_PASSES (3) passes: a choice that changes twice settles on the third; three changes fail."""
    ch, _, _ = chosen
    calls = []

    def stage(data_, c):
        calls.append(c)
        return (replace(c, c_scale=c.c_scale * 0.99) if len(calls) <= changes else c), None, None, []
    monkeypatch.setattr(sz_bias, "bias_stage", stage)
    if settles:
        assert sz_bias.settled_bias_stage(data, ch)[0].c_scale == pytest.approx(ch.c_scale * 0.99 ** changes)
        assert len(calls) == changes + 1
    else:
        with pytest.raises(SizerError, match="did not settle in 3 passes"):
            sz_bias.settled_bias_stage(data, ch)
        assert len(calls) == 3


def test_design_file_round_trip(tmp_path, data, chosen):
    ch, d, v = chosen
    p = tmp_path / "d.toml"
    p.write_text(sz_core_report.design_toml(d, v, ch))
    assert sz_search.read_choice(p) == ch
    cell = cells.load(p)
    dev = {i.names[0]: i.primitive for i in cell.instances}
    assert dev["M2"].w_over_l / dev["M1"].w_over_l == pytest.approx(d.ratio)
    assert dev["C1"].multiplier == d.mim_units


@pytest.mark.parametrize("text, message", [
    ("[core]\nports = []\n", "no readable"),
    ("[sizer]\nm_sub = 2\n", "not Choice's"),
    ("[sizer\n", "no readable"),
])
def test_a_design_without_a_readable_choice_fails(tmp_path, text, message):
    p = tmp_path / "d.toml"
    p.write_text(text)
    with pytest.raises(SizerError, match=message):
        sz_search.read_choice(p)


def test_the_sizer_reads_only_committed_data():
    """Design review R8: the sizer runs no simulation and make never resizes."""
    src = "".join(p.read_text() for p in sorted((ROOT / "douprim" / "sizer").glob("*.py")))
    assert "spice.run" not in src and "subprocess" not in src
    make = (ROOT / "Makefile").read_text()
    all_line = next(line for line in make.splitlines() if line.startswith("all:"))
    assert "size" not in all_line and "fit" not in all_line


# -- rules the core study added (core study notes) ----------------------------------------------------------
def test_the_tail_unit_with_the_least_vdssat_wins_in_either_order(data, monkeypatch):
    sizes = ((1.0, 16.0), (16.0, 4.0))
    for order in (sizes, tuple(reversed(sizes))):
        monkeypatch.setattr(sz_search, "TAIL_SIZES", order)
        t = sz_search.headroom_tail(data, 1e-6, 0.3)
        assert (t.unit_w, t.unit_l) == (16.0, 4.0)
    monkeypatch.setattr(sz_search, "TAIL_SIZES", ())
    with pytest.raises(sz_data.SizerError):
        sz_search.headroom_tail(data, 1e-6, 0.3)


def test_a_wide_load_is_drawn_as_units_of_at_most_16_um(data, chosen):
    import tomllib
    from dataclasses import replace
    ch, d, v = chosen
    for w, units in ((16.0, 1), (16.5, 2), (32.0, 2)):
        text = sz_core_report.design_toml(replace(d, load=sz_devices.Mos("nfet", w, 20.0)), v, ch)
        load = [x for x in tomllib.loads(text)["core"]["device"] if x["members"][0][0] == "M9"][0]["params"]
        assert load["multiplier"] == units and load["w"] * units == pytest.approx(w)
        assert load["w"] <= sz_search.LOAD_UNIT_W_MAX


def test_the_sinks_are_whole_units_of_a_quarter_microamp(chosen):
    _, d, _ = chosen
    assert sz_core.sink_device(d).units == round(d.isnk / 0.25e-6)


def test_the_load_pick_does_not_depend_on_the_list_order(data, chosen, monkeypatch):
    # the load of least offset among those that meet the bandwidth condition wins, whichever order
    # the lists of widths and lengths are in
    ch, d, _ = chosen
    picks = set()
    for ws in (sz_search.LOAD_W, tuple(reversed(sz_search.LOAD_W))):
        for ls in (sz_search.LOAD_LS, tuple(reversed(sz_search.LOAD_LS))):
            monkeypatch.setattr(sz_search, "LOAD_W", ws)
            monkeypatch.setattr(sz_search, "LOAD_LS", ls)
            picks.add(sz_search.build(data, ch).load)
    assert picks == {d.load}


# -- the follower loops' compensation (data/follower_comp.toml) -----------------------------------------
COMP = ('name = "nulled"\nib1_ua = 1.5\nisnk_ua = 5.25\ncc = [15.8, 15.8]\nrz = [1, 5.0]\ncb = [14.1, 14.1]\n')


def _comp_file(tmp_path, text):
    p = tmp_path / "c.toml"
    if text is not None:
        p.write_text(text)
    return p


def test_a_compensation_file_is_read_with_its_parts_and_currents_in_amperes(tmp_path):
    c = sz_data.read_compensation(_comp_file(tmp_path, COMP))
    assert c == {"name": "nulled", "ib1": pytest.approx(1.5e-6), "isnk": pytest.approx(5.25e-6), "shunt_units": None,
                 "cc": (15.8, 15.8), "rz": (1, 5.0), "cs": None, "cb": (14.1, 14.1)}


@pytest.mark.parametrize("cs", ["[22.4, 22.4]", "[22.4, 22.4, 2]"])
def test_a_shunt_mim_of_two_or_three_numbers_is_read(tmp_path, cs):
    c = sz_data.read_compensation(_comp_file(tmp_path, COMP + f"cs = {cs}\nshunt_units = 2\n"))
    assert c["cs"] == tuple(float(x) for x in cs.strip("[]").split(",")) and c["shunt_units"] == 2


@pytest.mark.parametrize("text, message", [
    (None, "no compensation"),
    (COMP + "cc = [1, 2]\n", r"c\.toml: "),
    (COMP.replace("[14.1, 14.1]", "[14.1, 14.1"), r"c\.toml: "),
    (COMP + "cf = [1.0, 2.0]\n", r"unknown keys \['cf'\]"),
    (COMP.replace('name = "nulled"\n', ""), "no name"),
    (COMP.replace("ib1_ua = 1.5\n", ""), "no ib1_ua"),
    (COMP.replace("isnk_ua = 5.25\n", ""), "no isnk_ua"),
    (COMP.replace("cc = [15.8, 15.8]", "cc = [15.8]"), "cc = .* is not a list of 2 numbers"),
    (COMP.replace("cc = [15.8, 15.8]", "cc = [15.8, 15.8, 1]"), "cc = .* is not a list of 2 numbers"),
    (COMP.replace("cc = [15.8, 15.8]", "cc = 15.8"), "cc = .* is not a list of 2 numbers"),
    (COMP.replace("rz = [1, 5.0]", "rz = [1, 5.0, 1]"), "rz = .* is not a list of 2 numbers"),
    (COMP.replace("cb = [14.1, 14.1]", "cb = [14.1]"), "cb = .* is not a list of 2 numbers"),
    (COMP + "cs = [22.4]\n", "cs = .* is not a list of 2 or 3 numbers"),
    (COMP + "cs = [22.4, 22.4, 2, 1]\n", "cs = .* is not a list of 2 or 3 numbers"),
    (COMP.replace("ib1_ua = 1.5", "ib1_ua = -1.5"), "ib1_ua = -1.5 is not a positive number"),
    (COMP.replace("isnk_ua = 5.25", "isnk_ua = 0.0"), "isnk_ua = 0.0 is not a positive number"),
    (COMP.replace("ib1_ua = 1.5", 'ib1_ua = "1.5"'), "ib1_ua = '1.5' is not a positive number"),
    (COMP.replace("ib1_ua = 1.5", "ib1_ua = true"), "ib1_ua = True is not a positive number"),
    (COMP.replace("isnk_ua = 5.25", "isnk_ua = inf"), "isnk_ua = inf is not a positive number"),
    (COMP.replace("isnk_ua = 5.25", "isnk_ua = nan"), "isnk_ua = nan is not a positive number"),
    (COMP.replace("[15.8, 15.8]", "[15.8, -15.8]"), r"cc\[1\] = -15.8 is not a positive number"),
    (COMP.replace("[14.1, 14.1]", '[14.1, "a"]'), r"cb\[1\] = 'a' is not a positive number"),
    (COMP.replace("rz = [1, 5.0]", "rz = [0, 5.0]"), r"rz\[0\] = 0 is not a positive number"),
    (COMP + "shunt_units = 2.5\n", "shunt_units = 2.5 is not a whole number"),
    (COMP + "shunt_units = 0\n", "shunt_units = 0 is not a whole number"),
    (COMP + 'shunt_units = "2"\n', "shunt_units = '2' is not a whole number"),
    (COMP + "shunt_units = true\n", "shunt_units = True is not a whole number"),
    (COMP.replace("cc = [15.8, 15.8]\n", ""), r"a nulling resistor \(rz\) with no Miller MiM"),
])
def test_a_missing_or_garbled_compensation_fails(tmp_path, text, message):
    with pytest.raises(SizerError, match=message):
        sz_data.read_compensation(_comp_file(tmp_path, text))


@pytest.mark.parametrize("text", [COMP.replace("rz = [1, 5.0]", "rz = [1.5, 5.0]"),
                                  COMP + "cs = [22.4, 22.4, 2.5]\n"])
def test_a_unit_count_that_is_not_a_whole_number_fails(tmp_path, text):
    with pytest.raises(SizerError):
        sz_data.read_compensation(_comp_file(tmp_path, text))


def test_the_committed_compensation_reads_and_is_the_committed_design_s(chosen):
    ch, d, _ = chosen
    c = sz_data.read_compensation()
    assert c["name"] and c["ib1"] > 0 and c["isnk"] > 0
    assert (c["ib1"], c["isnk"]) == (pytest.approx(ch.ib1), pytest.approx(ch.isnk))
    assert (c["cc"], c["rz"], c["cs"], c["cb"]) == (ch.comp_cc, ch.comp_rz, ch.comp_cs, ch.comp_cb)
    assert (d.cc, d.rz, d.cs, d.cb) == (ch.comp_cc, ch.comp_rz, ch.comp_cs, ch.comp_cb)


def _comp(**kw):
    base = {"name": "x", "ib1": 1.5e-6, "isnk": 5.25e-6, "shunt_units": None, "cc": (15.8, 15.8), "rz": (1, 5.0),
            "cs": None, "cb": (14.1, 14.1)}
    return dict(base, **kw)


def test_every_choice_carries_the_compensation_s_currents_and_parts():
    comp = _comp(cs=(22.4, 22.4, 2))
    out = sz_search.choices(comp)
    assert out and all((c.ib1, c.isnk, c.comp_cc, c.comp_rz, c.comp_cs, c.comp_cb)
                       == (1.5e-6, 5.25e-6, (15.8, 15.8), (1, 5.0), (22.4, 22.4, 2), (14.1, 14.1)) for c in out)
    assert {c.shunt_units for c in out} == {4, 8}


def test_the_shunts_are_the_compensation_s_when_it_names_them():
    assert {c.shunt_units for c in sz_search.choices(_comp(shunt_units=2))} == {2}


def test_the_search_reads_the_committed_compensation_by_default():
    c = sz_data.read_compensation()
    ch = sz_search.choices()[0]
    assert (ch.ib1, ch.isnk, ch.comp_cc, ch.comp_rz, ch.comp_cs, ch.comp_cb) == (
        c["ib1"], c["isnk"], c["cc"], c["rz"], c["cs"], c["cb"])


@pytest.mark.parametrize("ib1", [0.5e-6, 1.0e-6, 1.5e-6])
def test_sinks_equal_to_the_sink_current_pass_and_just_under_fail(ib1):
    need = sz_search.sink_current(ib1)
    assert sz_search.choices(_comp(ib1=ib1, isnk=need))[0].isnk == need
    with pytest.raises(SizerError, match="under the"):
        sz_search.choices(_comp(ib1=ib1, isnk=need - 1e-9))


def _parsed(devices) -> list:
    import tomllib
    return [(kind, tomllib.loads(f"p = {params}")["p"], [[m[0], list(m[1])] for m in members])
            for kind, params, members in devices]


def test_compensation_devices_are_the_committed_design_file_s(chosen):
    import tomllib
    _, d, _ = chosen
    names = {"CC1", "CC2", "RZ1", "RZ2", "CS1", "CS2", "CB1"}
    committed = [(x["primitive"], x["params"], x["members"])
                 for x in tomllib.loads((ROOT / "design" / "integrator.toml").read_text())["core"]["device"]
                 if x["members"][0][0] in names]
    assert committed and _parsed(sz_core_report.compensation_devices(d)) == committed


def test_compensation_devices_of_a_nulled_miller_and_bypass_by_hand(chosen):
    _, d, _ = chosen
    got = _parsed(sz_core_report.compensation_devices(replace(d, cc=(10.0, 12.0), rz=(2, 4.0), cs=None,
                                                               cb=(14.1, 14.1))))
    assert [(k, m) for k, _, m in got] == [
        ("resistor", [["RZ1", ["ib1b", "z1", "vss"]]]), ("mim", [["CC1", ["z1", "isnk1"]]]),
        ("resistor", [["RZ2", ["ib1a", "z2", "vss"]]]), ("mim", [["CC2", ["z2", "isnk2"]]]),
        ("mim", [["CB1", ["ta", "tb"]]])]
    assert got[0][1] == {"kind": "xhigh_po", "w": sz_core.RZ_W, "l": 4.0, "multiplier": 1, "ratio": [2]}
    assert got[1][1] == {"w": 10.0, "l": 12.0, "multiplier": 1}


@pytest.mark.parametrize("cs, units", [((22.4, 22.4), 1), ((22.4, 22.4, 2), 2), ((22.4, 22.4, 2.0), 2)])
def test_a_shunt_mim_of_three_numbers_is_drawn_as_that_many_units(chosen, cs, units):
    _, d, _ = chosen
    got = _parsed(sz_core_report.compensation_devices(replace(d, cc=(15.8, 15.8), rz=None, cs=cs, cb=None)))
    assert [m for _, _, m in got] == [[["CC1", ["ib1b", "isnk1"]]], [["CS1", ["ib1b", "vdd"]]],
                                      [["CC2", ["ib1a", "isnk2"]]], [["CS2", ["ib1a", "vdd"]]]]
    assert got[1][1] == {"w": 22.4, "l": 22.4, "multiplier": units} == got[3][1]


def test_a_design_without_compensation_has_no_compensation_devices(chosen):
    _, d, _ = chosen
    assert sz_core_report.compensation_devices(replace(d, cc=None, rz=None, cs=None, cb=None)) == []


def test_a_bypass_mim_with_a_common_tail_fails(chosen):
    _, d, _ = chosen
    with pytest.raises(SizerError, match="split tail"):
        sz_core_report.compensation_devices(replace(d, tail_form="common", cb=(14.1, 14.1)))


def test_a_design_file_with_shunt_mims_loads_as_cells(tmp_path, chosen):
    ch, d, v = chosen
    p = tmp_path / "d.toml"
    p.write_text(sz_core_report.design_toml(replace(d, rz=None, cs=(22.4, 22.4, 2)), v, ch))
    m = {n: (nets, i.primitive) for i in cells.load(p).instances for n, nets in i.members}
    assert m["CC1"][0] == ("ib1b", "isnk1") and m["CS2"][0] == ("ib1a", "vdd")
    assert m["CS1"][1].multiplier == 2 and "RZ1" not in m


def test_the_committed_choice_reads_back_with_the_compensation_as_tuples(chosen):
    ch, d, _ = chosen
    assert (ch.comp_cc, ch.comp_rz, ch.comp_cb, ch.comp_cs) == ((15.8, 15.8), (1.0, 5.0), (14.1, 14.1), None)
    assert all(isinstance(x, tuple) for x in (ch.comp_cc, ch.comp_rz, ch.comp_cb))
    assert (d.cc, d.rz, d.cs, d.cb) == (ch.comp_cc, ch.comp_rz, None, ch.comp_cb)
