# ---------------------------------------------------------------------------
# test_bias_sizer.py tests of the bias sizer
# ---------------------------------------------------------------------------
"""The bias cell's sizer (douprim.sizer, the bias cell part), its section of the design file and the
PNP array primitive (architecture, sections 2.3 and 2.4; design review R2, R7, C1 and C8).

On the committed data files and design file. The bias search runs once (a module fixture, about two
seconds); every other case judges one cell or builds made-up figures by hand. A case that the sizer,
the cell reader or the primitive gets wrong stays in as a listed miss (xfail, strict=False) whose
reason names the miss; the eight cases the first version of this file listed as misses were mended
in the product (sizer, cells, PnpArray) and pass."""
import csv
import math
import re
import tomllib
from dataclasses import replace

import pytest

from douprim import ROOT, cells, pdk, spice
from douprim.sizer import bias as sz_bias, core as sz_core, core_search as sz_search, data as sz_data, devices as sz_devices
from douprim.primitives import Mirror, ParameterError, PnpArray
from douprim.sizer import SizerError

DESIGN = ROOT / "design" / "integrator.toml"
KIT_CSV = ROOT / "data" / "kit_corners.csv"


@pytest.fixture(scope="module")
def data():
    return sz_data.load()


@pytest.fixture(scope="module")
def core(data):
    """The sized core the bias cell serves (the design file's [sizer] choice, rebuilt)."""
    return sz_search.build(data, sz_search.read_choice())


@pytest.fixture(scope="module")
def sized(data, core):
    """The bias search's winner and every candidate it judged (run once)."""
    return sz_bias.size_bias(data, core)


@pytest.fixture(scope="module")
def design():
    return tomllib.loads(DESIGN.read_text())


def _edit(text, old, new, count=1):
    """text with `old` replaced by `new`; fails unless `old` occurs exactly `count` times, so a
    garbled copy never silently equals the original."""
    assert text.count(old) == count, f"{old!r} occurs {text.count(old)} times in the design file, not {count}"
    return text.replace(old, new)


def _kit_rows():
    """The kit table read with csv alone: corner -> {column: str}."""
    lines = [ln for ln in KIT_CSV.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    rows = list(csv.DictReader(lines))
    assert rows, "the kit table has no rows"
    return {r["corner"]: r for r in rows}


# -- 1. every pick, unequal values in both orders ------------------------------------------------------
def _bias(**kw):
    base = dict(pnp="W0p68L0p68", n=8, tail_share=0.3, rp_units=2, rp_l=36.0, r2_units=9, r2_l=50.0,
                pst_units=30, pair_units=4, fine=(1.0, 8.0))
    base.update(kw)
    return sz_bias.Bias(**base)


def _verdict(room=0.01, fails=0, **kw):
    return sz_bias.BiasVerdict(_bias(**kw), fails=[f"made-up failure {k}" for k in range(fails)], fu_room=room)


def _pick(cands, share0=0.3):
    """The search's own loop: the candidate better_bias keeps."""
    best = None
    for v in cands:
        if sz_bias.better_bias(v, best, share0):
            best = v
    return best


def _wins(win, lose, share0=0.3):
    assert sz_bias.better_bias(win, lose, share0) and not sz_bias.better_bias(lose, win, share0)
    assert _pick([win, lose], share0) is win and _pick([lose, win], share0) is win


@pytest.mark.parametrize("win, lose", [
    # met beats unmet, though the unmet has the wider room, the core's share and fewer units
    (_verdict(room=0.001, tail_share=0.7, n=24), _verdict(room=0.05, fails=1)),
    # among the unmet, fewer failures, though with less room
    (_verdict(room=-0.02, fails=1), _verdict(room=0.03, fails=2)),
    # among the unmet with as many failures, the wider room
    (_verdict(room=0.02, fails=2, n=24), _verdict(room=0.01, fails=2)),
    # the wider room of f_u, though farther from the core's share and with more PNP units
    (_verdict(room=0.020, tail_share=0.9, n=24), _verdict(room=0.010)),
    # room equal to 0.1% (0.0101 and 0.0104 both 0.010): the share nearer the core's, though more units
    (_verdict(room=0.0101, tail_share=0.4, n=24), _verdict(room=0.0104, tail_share=0.6)),
    # the share nearer the core's, from below and above it
    (_verdict(tail_share=0.3, n=24), _verdict(tail_share=0.1)),
    (_verdict(tail_share=0.2, n=24), _verdict(tail_share=0.5)),
    # equal room and share: fewer PNP units, though a larger OTA pair
    (_verdict(n=8, pair_units=4), _verdict(n=24, pair_units=2)),
    # then the smaller OTA pair, though a larger fine unit
    (_verdict(pair_units=2, fine=(2.0, 8.0)), _verdict(pair_units=4, fine=(1.0, 4.0))),
    # then the smaller fine unit (W*L), though a longer trickle
    (_verdict(fine=(1.0, 4.0), pst_units=30), _verdict(fine=(2.0, 4.0), pst_units=10)),
    # then the shorter trickle
    (_verdict(pst_units=10), _verdict(pst_units=30)),
])
def test_better_bias_picks_the_same_whichever_comes_first(win, lose):
    _wins(win, lose)


def test_better_bias_takes_the_first_candidate_and_keeps_it_on_a_full_tie():
    a, b = _verdict(), _verdict()
    assert sz_bias.better_bias(a, None, 0.3)
    assert not sz_bias.better_bias(b, a, 0.3) and _pick([a, b]) is a and _pick([b, a]) is b


def test_shares_equally_far_from_the_core_s_fall_to_the_next_condition():
    _wins(_verdict(tail_share=0.4, n=8), _verdict(tail_share=0.2, n=24))


def test_the_fine_unit_pick_does_not_follow_the_list_order(data, core, sized, monkeypatch):
    won = sized[0].bias
    monkeypatch.setattr(sz_bias, "BIAS_N", (won.n,))
    monkeypatch.setattr(sz_bias, "TAIL_SHARES", (won.tail_share,))
    monkeypatch.setattr(sz_bias, "PST_UNITS", (won.pst_units,))
    monkeypatch.setattr(sz_bias, "OTA_PAIR_UNITS", (won.pair_units,))
    picks = []
    for order in (((1.0, 8.0), (2.0, 4.0)), ((2.0, 4.0), (1.0, 8.0))):
        monkeypatch.setattr(sz_bias, "FINE_UNITS", order)
        best, tried = sz_bias.size_bias(data, core)
        # the core's stack at the bias laws is the core's own condition, the same for either unit (a listed
        # miss, test_the_committed_bias_cell_meets_every_condition); every other condition must hold
        assert len(tried) == 2 and all(not [f for f in v.fails if "the core's stack" not in f] for v in tried)
        picks.append(best.bias.fine)
    assert picks[0] == picks[1]


@pytest.mark.parametrize("port", ["isnk1_a", "ib1a_a", "itail_a", "icm"])
def test_lowest_and_highest_of_an_output_over_the_corners_in_either_order(sized, port):
    """The sizer has no pick of its own for an output's least and greatest current over the corners;
    the report and this test take sizer.lowest and sizer.highest on the rows of that output."""
    cur = sized[0].currents
    rows = [{"corner": c, "i": cur[c][port]} for c in cur]
    lo = min(cur, key=lambda c: cur[c][port])                   # by hand
    hi = max(cur, key=lambda c: cur[c][port])
    assert cur[lo][port] < cur["tt"][port] < cur[hi][port]       # unequal: a real spread over the corners
    for order in (rows, rows[::-1]):
        assert sz_devices.lowest(order, "i")["corner"] == lo and sz_devices.highest(order, "i")["corner"] == hi


@pytest.mark.parametrize("rows, low, high", [
    ([{"c": "a", "i": 0.8e-6}, {"c": "b", "i": 1.2e-6}, {"c": "d", "i": 1.0e-6}], "a", "b"),
    ([{"c": "d", "i": 1.0e-6}, {"c": "b", "i": 1.2e-6}, {"c": "a", "i": 0.8e-6}], "a", "b"),
    ([{"c": "a", "i": 1.0e-6}, {"c": "b", "i": 1.0e-6}], "a", "a"),      # a tie: the first
    ([{"c": "b", "i": 1.0e-6}, {"c": "a", "i": 1.0e-6}], "b", "b"),
])
def test_lowest_and_highest_currents_by_hand(rows, low, high):
    assert sz_devices.lowest(rows, "i")["c"] == low and sz_devices.highest(rows, "i")["c"] == high


def _fake_stack(cases):
    """A stand-in for sizer.stack that hands out made-up cases in call order."""
    it = iter(cases)

    def stack(data, corner, d, flat, iout, iin=0.0, tc=True, tail=None):
        c = dict(next(it))
        c.update(corner=corner, flat=flat, iout=iout, iin=iin, tc=tc)
        c.setdefault("fails", "")
        c.setdefault("margins", {"M3": 0.2})
        return c
    return stack


# six made-up stack cases (compliance asks two output currents times three input currents)
VS = [0.31, 0.12, 0.25, 0.40, 0.22, 0.35]          # least 0.12
IB1 = [(1.10, 1.05), (1.20, 1.08), (1.02, 1.15), (1.12, 1.09), (1.00, 1.11), (1.07, 1.13)]   # greatest 1.20 (ib1a)


@pytest.mark.parametrize("node", ["ib1a", "ib1b"])
@pytest.mark.parametrize("reverse", [False, True])
def test_compliance_takes_the_least_vs_and_the_greatest_ib1_node(data, core, sized, monkeypatch, node, reverse):
    pairs = IB1 if node == "ib1a" else [(b, a) for a, b in IB1]       # the greatest on either node
    cases = [{"vs": v, "ib1a": a, "ib1b": b} for v, (a, b) in zip(VS, pairs)]
    monkeypatch.setattr(sz_bias, "stack", _fake_stack(cases[::-1] if reverse else cases))
    b = sized[0].bias
    law = {"ptat": 1.0, "flat": 1.0, "tail": 1.0}
    m = sz_bias.compliance(data, "tt", core, b, law)
    assert m["vs_low"] == 0.12 and m["ib1_high"] == 1.20
    sink = sz_devices.Mos("nfet", *sz_bias.SINK_UNIT, units=round(core.isnk / b.i_unit))
    assert m["sinks"] == pytest.approx(0.12 - sz_devices.vdsat(data, "tt", sink, core.isnk))
    src = sz_devices.Mos("pfet", *sz_bias.P_UNIT, units=round(core.ib1 / b.i_unit))
    vdd = data.corners["tt"]["vdd"]
    assert m["ib1 sources"] == pytest.approx(vdd - 1.20 - sz_devices.vdsat(data, "tt", src, core.ib1))


def test_compliance_fails_when_the_core_has_no_stack_at_the_bias_laws(data, core, sized, monkeypatch):
    cases = [{"vs": 0.3, "ib1a": 1.1, "ib1b": 1.1}] * 3 + [{"fails": "a shunt carries no current"}] * 3
    monkeypatch.setattr(sz_bias, "stack", _fake_stack(cases))
    with pytest.raises(SizerError, match="fs_hot: the core's stack has no solution.*a shunt carries no current"):
        sz_bias.compliance(data, "fs_hot", core, sized[0].bias, {"ptat": 1.0, "flat": 1.0, "tail": 1.0})


# -- 2. each limit of judge_bias, just past it and just inside ---------------------------------------
def _fails(v, *words):
    return [f for f in v.fails if all(w in f for w in words)]


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "listed miss (signoff/pending todo:miss:sizer_closed_forms): with the followers at 1.5 uA the sizer's closed form "
    "gives the core's stack at the bias laws 35 mV (M7, fs_hot) against its 50 mV; the two cores on the bias cell hold "
    "M7 by 64 mV (ACM) and 134 mV (ngspice) there"))
def test_the_committed_bias_cell_meets_every_condition(sized):
    won, tried = sized
    assert won.ok, won.fails


def test_the_committed_bias_cell_misses_only_the_core_s_stack(sized):
    won, tried = sized
    assert [f for f in won.fails if "the core's stack" not in f] == []
    assert len(tried) == len(sz_bias.BIAS_N) * len(sz_bias.TAIL_SHARES) * len(sz_bias.PST_UNITS) * len(sz_bias.OTA_PAIR_UNITS) \
        * len(sz_bias.FINE_UNITS)


@pytest.mark.parametrize("corner", ["ss_hot_rchigh", "ff_cold_rchigh"])
@pytest.mark.parametrize("edge, inside, outside", [
    (1, sz_core.FLAT_SPREAD[1], sz_core.FLAT_SPREAD[1] * (1 + 1e-6)),
    (0, sz_core.FLAT_SPREAD[0], sz_core.FLAT_SPREAD[0] * (1 - 1e-6)),
])
def test_a_flat_law_just_past_the_spread_fails(data, core, sized, monkeypatch, corner, edge, inside, outside):
    real = sz_bias.bias_laws
    b = sized[0].bias

    def judged(value):
        def laws(data_, c, b_, tc=True):
            out = real(data_, c, b_, tc)
            if c == corner and tc:
                out = dict(out, flat=value)
            return out
        monkeypatch.setattr(sz_bias, "bias_laws", laws)
        return sz_bias.judge_bias(data, core, b)
    assert not _fails(judged(inside), "flat law", corner)
    miss = _fails(judged(outside), "flat law", corner)
    assert len(miss) == 1 and f"{sz_core.FLAT_SPREAD[0]:g}-{sz_core.FLAT_SPREAD[1]:g}" in miss[0]


def _window(data, lo_hz, hi_hz):
    spec = dict(data.spec)
    spec["fu"] = replace(data.spec["fu"], lo=lo_hz / 1e3, hi=hi_hz / 1e3)
    return replace(data, spec=spec)


@pytest.mark.parametrize("side", ["low", "high"])
def test_f_u_just_outside_the_window_fails(data, core, sized, side):
    fu = sized[0].fu
    f_lo, f_hi = sz_devices.lowest(fu, "fu")["fu"], sz_devices.highest(fu, "fu")["fu"]
    assert f_lo < f_hi
    eps = 1e-6
    inside = sz_bias.judge_bias(_window(data, f_lo * (1 - eps), f_hi * (1 + eps)), core, sized[0].bias)
    assert not _fails(inside, "f_u") and 0 < inside.fu_room < 2 * eps
    narrow = (f_lo * (1 + eps), f_hi * (1 + eps)) if side == "low" else (f_lo * (1 - eps), f_hi * (1 - eps))
    out = sz_bias.judge_bias(_window(data, *narrow), core, sized[0].bias)
    # as it is, the design leaves the window; its width still fits the spread (room once centred 0)
    assert len(_fails(out, "f_u")) == 1 and out.fu_room == pytest.approx(0.0, abs=1e-9)
    # a window as wide plus a hair, shifted the same way: judged as the bias stage would centre it, it passes
    shifted = (narrow[0] * (1 - eps), narrow[1] * (1 + eps))
    assert not _fails(sz_bias.judge_bias(_window(data, *shifted), core, sized[0].bias, centred=True), "f_u")


def test_a_window_narrower_than_the_spread_fails_even_centred(data, core, sized):
    fu = sized[0].fu
    f_lo, f_hi = sz_devices.lowest(fu, "fu")["fu"], sz_devices.highest(fu, "fu")["fu"]
    eps = 1e-6
    v = sz_bias.judge_bias(_window(data, f_lo * (1 + eps), f_hi * (1 - eps)), core, sized[0].bias, centred=True)
    assert len(_fails(v, "f_u")) == 1 and v.fu_room < 0


@pytest.mark.parametrize("lo_f, hi_f", [(0.99, 1.05), (0.95, 1.01)])
def test_the_room_once_centred_is_half_the_window_s_width_less_the_spread(data, core, sized, lo_f, hi_f):
    fu = sized[0].fu
    f_lo, f_hi = sz_devices.lowest(fu, "fu")["fu"], sz_devices.highest(fu, "fu")["fu"]
    v = sz_bias.judge_bias(_window(data, f_lo * lo_f, f_hi * hi_f), core, sized[0].bias)
    assert v.fu_room == pytest.approx(math.log(hi_f / lo_f) / 2, rel=1e-6)
    # the centring factor puts the spread's geometric middle on the window's
    assert v.c_factor == pytest.approx(math.sqrt(lo_f * hi_f), rel=1e-9)


def _patched(monkeypatch, name, corner, edit):
    real = getattr(sz_bias, name)

    def fake(data_, c, *args, **kw):
        out = real(data_, c, *args, **kw)
        return edit(dict(out)) if c == corner else out
    monkeypatch.setattr(sz_bias, name, fake)


@pytest.mark.parametrize("corner", ["fs_hot", "ss_cold_rclow", "ff_cold_rchigh"])
def test_each_bias_transistor_just_under_its_margin_fails(data, core, sized, monkeypatch, corner):
    b = sized[0].bias
    devices = [k for k in sz_bias.bias_margins(data, corner, core, b) if k != "start-up ratio"]
    assert devices, "bias_margins names no transistor"
    for device in devices:
        for value, n in ((sz_bias.BIAS_MARGIN_V, 0), (sz_bias.BIAS_MARGIN_V - 1e-6, 1)):
            _patched(monkeypatch, "bias_margins", corner, lambda m: dict(m, **{device: value}))
            assert len(_fails(sz_bias.judge_bias(data, core, b), f"{device} margin", corner)) == n, device
        monkeypatch.undo()


def test_the_start_up_ratio_just_under_its_least_fails(data, core, sized, monkeypatch):
    b = sized[0].bias
    for value, n in ((sz_bias.STARTUP_RATIO_MIN, 0), (sz_bias.STARTUP_RATIO_MIN * (1 - 1e-6), 1)):
        _patched(monkeypatch, "bias_margins", "ff_cold_rchigh", lambda m: dict(m, **{"start-up ratio": value}))
        assert len(_fails(sz_bias.judge_bias(data, core, b), "start-up", "ff_cold_rchigh")) == n


@pytest.mark.parametrize("what", ["sinks", "ib1 sources", "tail reference"])
def test_an_output_s_compliance_just_under_the_margin_fails(data, core, sized, monkeypatch, what):
    b = sized[0].bias
    for value, n in ((sz_bias.BIAS_MARGIN_V, 0), (sz_bias.BIAS_MARGIN_V - 1e-6, 1)):
        _patched(monkeypatch, "compliance", "sf_cold", lambda m: dict(m, **{what: value}))
        assert len(_fails(sz_bias.judge_bias(data, core, b), f"{what} compliance", "sf_cold")) == n


def test_the_core_s_stack_just_under_its_margin_at_the_bias_laws_fails(data, core, sized, monkeypatch):
    b = sized[0].bias
    for value, n in ((sz_core.REGION_MARGIN_V, 0), (sz_core.REGION_MARGIN_V - 1e-6, 1)):
        _patched(monkeypatch, "compliance", "fs_hot", lambda m: dict(m, **{"core least": ("case", "M7", value)}))
        assert len(_fails(sz_bias.judge_bias(data, core, b), "the core's stack", "M7", "fs_hot")) == n


def test_a_string_that_misses_the_unit_current_at_tt_fails(data, core, sized):
    b = sized[0].bias
    wrong = replace(b, r2_l=round(b.r2_l * 0.7, 2))
    assert sz_bias.bias_flat(data, "tt", wrong) > 1.4 * b.i_unit       # the case is what it says
    assert not sz_bias.judge_bias(data, core, wrong).ok


@pytest.mark.parametrize("x, k", [(13.0, 13), (13 * (1 - 0.0009), 13), (1.0, 1), (0.9995, 1)])
def test_whole_units_within_a_thousandth(x, k):
    assert sz_bias.whole(x, "a test output") == k


@pytest.mark.parametrize("x", [12.98, 13 * (1 - 0.0011), 1.0015, 0.4, 0.0, -3.0])
def test_a_fraction_of_a_unit_fails(x):
    with pytest.raises(SizerError, match="a test output: .* is not a whole number of at least 1"):
        sz_bias.whole(x, "a test output")


@pytest.mark.parametrize("x", [float("nan"), float("inf")])
def test_a_units_count_that_is_not_a_number_fails_clearly(x):
    with pytest.raises(SizerError, match="a test output"):
        sz_bias.whole(x, "a test output")


def test_a_tail_share_off_the_fine_units_fails(core, sized):
    with pytest.raises(SizerError, match="the tail reference's PTAT part: 7.5 units"):
        sz_bias.bias_outputs(core, replace(sized[0].bias, tail_share=0.25))


def test_string_for_at_and_past_the_unit_s_lengths(data):
    k = _kit_rows()["tt"]
    per, head = float(k["r_xhigh_0p69_per_um"]), float(k["r_xhigh_0p69_head"])
    assert sz_bias.string_for(data, per * 0.51 + head) == (1, 0.51)             # the kit's shortest unit
    with pytest.raises(SizerError, match=r"units of 0.5 um, outside 0.51-50.0 um"):
        sz_bias.string_for(data, per * 0.50 + head)
    assert sz_bias.string_for(data, per * 49.9 + head) == (1, 49.9)             # under the longest unit drawn
    units, l = sz_bias.string_for(data, (per * 50.0 + head) * 1.001)           # just past it: two units
    assert units == 2 and l == pytest.approx(((per * 50.0 + head) * 1.001 / 2 - head) / per, abs=0.005)


def test_string_for_one_unit_of_the_longest_length(data):
    k = _kit_rows()["tt"]
    per, head = float(k["r_xhigh_0p69_per_um"]), float(k["r_xhigh_0p69_head"])
    assert head < 0                                                      # the case the count misses
    assert sz_bias.string_for(data, per * 50.0 + head) == (1, 50.0)


@pytest.mark.parametrize("r", [0.0, -1e5, float("nan"), float("inf")])
def test_string_for_a_target_that_is_no_resistance_fails(data, r):
    with pytest.raises(SizerError, match="string of"):
        sz_bias.string_for(data, r)


def test_pnp_inputs_outside_their_domain_fail(data):
    assert sz_devices.pnp_dveb(data, "tt", "W0p68L0p68", 2) > 0
    with pytest.raises(SizerError, match="a PNP ratio of 1 makes no delta-VEB"):
        sz_devices.pnp_dveb(data, "tt", "W0p68L0p68", 1)
    for i in (0.0, -1e-6, float("nan")):
        with pytest.raises(SizerError, match="is not positive"):
            sz_devices.pnp_veb(data, "tt", "W0p68L0p68", i)


# -- 3. missing or garbled data --------------------------------------------------------------------------
def test_a_missing_fit_file_fails_naming_it(tmp_path):
    path = tmp_path / "no_fit.csv"
    with pytest.raises(SizerError, match=re.escape(str(path)) + ": no such file"):
        sz_data.load(fit_csv=path)


def test_a_missing_kit_table_fails_naming_it(tmp_path):
    path = tmp_path / "no_kit.csv"
    with pytest.raises(SizerError, match=re.escape(str(path)) + ": no such file"):
        sz_data.load(kit_csv=path)


@pytest.mark.parametrize("edit, message", [
    (lambda t: _edit(t, "tt,tt,27,typ,typ,3139.02,", "tt,tt,27,typ,typ,3139.O2,"), "r_xhigh_0p69_per_um = '3139.O2' is not a number"),
    (lambda t: _edit(t, ",veb_w0p68_125n,", ",veb_w0p68_12n,"), "columns differ"),
    (lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("fs_hot,")) + "\n", "corners missing ['fs_hot']"),
    (lambda t: "\n".join(ln.rsplit(",", 1)[0] if ln.startswith("sf_cold,") else ln for ln in t.splitlines()) + "\n",
     "has 28 values, not 29"),
    (lambda t: _edit(t, "tt,tt,27,typ,typ,3139.02,", "tt,tt,27,typ,typ,nan,"), "is not finite"),
    (lambda t: "# only a comment\n", "no column line"),
    (lambda t: t + t.splitlines()[-1] + "\n", "appears twice"),
])
def test_a_garbled_kit_table_fails_naming_it(tmp_path, edit, message):
    path = tmp_path / "kit.csv"
    path.write_text(edit(KIT_CSV.read_text()))
    with pytest.raises(SizerError) as exc:
        sz_data.load(kit_csv=path)
    assert str(path) in str(exc.value) and message in str(exc.value)


def test_a_garbled_fit_file_fails_naming_it(tmp_path):
    path = tmp_path / "fit.csv"
    lines = (ROOT / "data" / "acm_fit.csv").read_text().splitlines()
    head = next(k for k, ln in enumerate(lines) if ln and not ln.startswith("#"))
    lines[head] = lines[head].replace(",", ";", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SizerError, match=re.escape(str(path)) + ": columns differ"):
        sz_data.load(fit_csv=path)


def test_pnp_values_in_the_wrong_order_fail_naming_the_corner(tmp_path):
    # VEB at 1 uA below VEB at 125 nA at tt: the table reads, the PNP's law must not
    path = tmp_path / "kit.csv"
    path.write_text(_edit(KIT_CSV.read_text(), ",0.742539,0.685841,", ",0.685841,0.742539,"))
    bad = sz_data.load(kit_csv=path)
    with pytest.raises(SizerError, match="tt: PNP W0p68L0p68 VEB at 1 uA .* is not above VEB at 125 nA"):
        sz_devices.pnp_dveb(bad, "tt", "W0p68L0p68", 8)


# -- 4. a garbled bias section of the design file -----------------------------------------------------
BIAS_PORTS_LINE = 'ports = ["vdd", "vss", "ib1a_a"'
PNP_PARAMS = 'params = {w = 0.68, l = 0.68, multiplier = 1, ratio = [1, 8], pattern = "centroid"}'


def _copy(tmp_path, text):
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


def _without_line(text, start):
    lines = text.splitlines(keepends=True)
    hits = [k for k, ln in enumerate(lines) if ln.startswith(start)]
    assert len(hits) == 1, f"{start!r} starts {len(hits)} lines of the design file, not 1"
    return "".join(lines[:hits[0]] + lines[hits[0] + 1:])


def _section_cut(text, first, upto):
    """text without the lines from the header `first` up to (not including) the header `upto`
    (or to the end when upto is None)."""
    a = text.index(f"\n{first}\n") + 1
    b = text.index(f"\n{upto}\n") + 1 if upto else len(text)
    return text[:a] + text[b:]


def test_the_committed_bias_section_loads(design):
    cell = cells.load(DESIGN, "bias")
    assert cell.name == "cci_bias" and cell.ports == sz_bias.BIAS_PORTS
    assert sz_bias.read_bias(DESIGN) == sz_bias.Bias(**{**design["sizer_bias"], "fine": tuple(design["sizer_bias"]["fine"])})


@pytest.mark.parametrize("edit, message", [
    (lambda t: _without_line(t, BIAS_PORTS_LINE), "[bias] lists no ports"),
    (lambda t: _edit(t, PNP_PARAMS, PNP_PARAMS.replace('"centroid"}', '"centroid", colour = 2}')),
     "bias.device[0]: PnpArray.__init__() got an unexpected keyword argument 'colour'"),
    (lambda t: _edit(t, '["QA", ["vss", "vss", "ea"]]', '["QA", ["vss", "ea"]]'), "PnpArray QA: 3 net names are needed"),
    (lambda t: _edit(t, '["PST", ["su", "vss", "vdd", "vdd"]]', '["PST", ["su", "vss", "vdd"]]'),
     "TransistorGroup PST: 4 net names are needed"),
    (lambda t: _edit(t, BIAS_PORTS_LINE, 'ports = ["vdd", "vss", "nowhere", "ib1a_a"'), "ports ['nowhere'] reach no device"),
    (lambda t: _section_cut(t, "[bias]", "[sizer_bias]"), "has no [bias] section"),
    (lambda t: _edit(t, '["PST", ["su"', '["NST", ["su"'), "an instance name is used twice"),
])
def test_a_garbled_bias_section_fails_clearly(tmp_path, edit, message):
    path = _copy(tmp_path, edit(DESIGN.read_text()))
    with pytest.raises(cells.DesignError) as exc:
        cells.load(path, "bias")
    assert message in str(exc.value)


def test_a_member_without_nets_fails_clearly(tmp_path):
    path = _copy(tmp_path, _edit(DESIGN.read_text(), '["QA", ["vss", "vss", "ea"]]', '["QA"]'))
    with pytest.raises(cells.DesignError, match="QA"):
        cells.load(path, "bias")


@pytest.mark.parametrize("edit, message", [
    (lambda t: _without_line(t, "pst_units = "), "[sizer_bias] keys"),
    (lambda t: _edit(t, "n = 8\n", "n = 8\ncolour = 2\n"), "[sizer_bias] keys"),
    (lambda t: _edit(t, 'pnp = "W0p68L0p68"\nn = ', 'pnp = "nokit"\nn = '), "pnp 'nokit' is not one of"),
    (lambda t: _section_cut(t, "[sizer_bias]", None), "no readable [sizer_bias] table"),
    (lambda t: _edit(t, "\n[sizer_bias]\n", "\n[sizer_bias\n"), "no readable [sizer_bias] table"),
])
def test_a_garbled_bias_choice_fails_clearly(tmp_path, edit, message):
    path = _copy(tmp_path, edit(DESIGN.read_text()))
    with pytest.raises(SizerError) as exc:
        sz_bias.read_bias(path)
    assert message in str(exc.value) and str(path) in str(exc.value)


def test_a_missing_key_is_named_in_the_message(tmp_path):
    path = _copy(tmp_path, _without_line(DESIGN.read_text(), "pst_units = "))
    with pytest.raises(SizerError) as exc:
        sz_bias.read_bias(path)
    # the message lists both key sets; the missing key is in Bias's list only
    have, want = re.findall(r"\[([^\]]*)\]", str(exc.value).split("keys", 1)[1])[:2]
    assert "'pst_units'" in want and "'pst_units'" not in have


@pytest.mark.parametrize("old, new, key", [
    ("n = 8\n", 'n = "8"\n', "n"),
    ("rp_l = 36.13", 'rp_l = "36.13"', "rp_l"),
    ("\nfine = [", "\nfine = 2.0  # [", "fine"),
    ("i_unit = 2.5e-07", "i_unit = 0.0", "i_unit"),
    ("\ntail_share = 1.0\nrp_units", "\ntail_share = 1.7\nrp_units", "tail_share"),
])
def test_a_bias_choice_of_the_wrong_type_fails_clearly(tmp_path, old, new, key):
    path = _copy(tmp_path, _edit(DESIGN.read_text(), old, new))
    with pytest.raises(SizerError, match=re.escape(key)):
        sz_bias.read_bias(path)


# -- 5. an unknown device kind --------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, message", [
    ('primitive = "pnp"\n', 'primitive = "nokit"\n', "primitive 'nokit' is not one of"),
    ('params = {kind = "pfet", w = 4.0, l = 4.0, multiplier = 1, ratio = [1, 1, 1, 1]',
     'params = {kind = "nokit", w = 4.0, l = 4.0, multiplier = 1, ratio = [1, 1, 1, 1]', "Mirror.kind = 'nokit' is not one of"),
    (PNP_PARAMS, PNP_PARAMS.replace("w = 0.68, l = 0.68", "w = 1.0, l = 1.0"),
     "PnpArray: emitter 1 x 1 um is not one of the kit's pnp_05v5 sizes"),
    (PNP_PARAMS, PNP_PARAMS.replace("w = 0.68", "w = 1.0"), "PnpArray: emitter 1 x 0.68 um is not one of"),
    ('params = {kind = "xhigh_po", w = 0.69, l = 49.89', 'params = {kind = "nokit", w = 0.69, l = 49.89',
     "ResistorString.kind = 'nokit' is not one of"),
])
def test_an_unknown_device_kind_fails_clearly(tmp_path, old, new, message):
    path = _copy(tmp_path, _edit(DESIGN.read_text(), old, new))
    with pytest.raises(cells.DesignError) as exc:
        cells.load(path, "bias")
    assert message in str(exc.value) and "bias.device[" in str(exc.value)


def test_an_unknown_pnp_fails_in_the_sizer(data, core):
    with pytest.raises(SizerError, match="unknown PNP 'nokit'"):
        sz_devices.pnp_veb(data, "tt", "nokit", 1e-6)
    with pytest.raises(SizerError, match="unknown PNP 'nokit'"):
        sz_bias.build_bias(data, core, 8, 0.3, 30, pnp="nokit")


# -- 6. the PNP array --------------------------------------------------------------------------------
def _centroid(grid, member):
    cells_ = [(r, c) for r, row in enumerate(grid) for c, m in enumerate(row) if m == member]
    return (sum(r for r, _ in cells_) / len(cells_), sum(c for _, c in cells_) / len(cells_))


@pytest.mark.parametrize("n, side", [(8, 3), (24, 5)])
def test_the_centroid_array_puts_member_0_in_the_middle(n, side):
    p = PnpArray(w=0.68, l=0.68, ratio=(1, n), pattern="centroid")
    grid = p.order()
    assert len(grid) == side and all(len(row) == side for row in grid)
    mid = side // 2
    assert grid[mid][mid] == 0 and sum(row.count(0) for row in grid) == 1
    assert sum(row.count(1) for row in grid) == n
    assert _centroid(grid, 1) == (mid, mid)          # QB's units around QA: one centroid
    assert p.units == n + 1


@pytest.mark.parametrize("ratio", [(1, 7), (2, 7), (1, 3), (3, 6)])
def test_a_centroid_array_that_is_not_one_unit_in_an_odd_square_fails(ratio):
    # (1, 7): 8 units, no square; (2, 7): 9 units but member 0 of two; (1, 3): an even square; (3, 6) both
    with pytest.raises(ParameterError, match=re.escape(f"not ratio {ratio} x 1")):
        PnpArray(w=0.68, l=0.68, ratio=ratio, pattern="centroid")
    PnpArray(w=0.68, l=0.68, ratio=ratio, pattern="row")          # a row takes any ratio


def test_a_centroid_array_of_two_multiplied_fails():
    with pytest.raises(ParameterError, match=r"not ratio \(1, 8\) x 2"):
        PnpArray(w=0.68, l=0.68, ratio=(1, 8), multiplier=2, pattern="centroid")


def test_a_centroid_array_of_three_members_is_refused_or_centred():
    try:
        p = PnpArray(w=0.68, l=0.68, ratio=(1, 4, 4), pattern="centroid")
    except ParameterError:
        return
    grid = p.order()
    assert _centroid(grid, 1) == _centroid(grid, 2) == (1, 1)


@pytest.mark.parametrize("params, message", [
    (dict(w=0.68, l=3.4), "emitter 0.68 x 3.4 um is not one of"),
    (dict(w=1.0, l=1.0), "emitter 1 x 1 um is not one of"),
    (dict(w=0.68, l=0.68, fingers=2), "fingers is 1"),
    (dict(w=0.68, l=0.68, pattern="ring"), "pattern = 'ring'"),
])
def test_a_pnp_array_outside_the_kit_fails(params, message):
    with pytest.raises(ParameterError, match=re.escape(message)):
        PnpArray(**params)


@pytest.mark.parametrize("side, tag", [(0.68, "W0p68L0p68"), (3.4, "W3p40L3p40")])
def test_the_pnp_netlist_has_one_line_a_unit_with_the_kit_s_model(side, tag):
    p = PnpArray(w=side, l=side, ratio=(1, 8), pattern="centroid")
    text = p.netlist([("QA", ("vss", "vss", "ea")), ("QB", ("vss", "vss", "eb"))])
    lines = re.findall(r"^X(\w+)_(\d+) (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    devices = [ln for ln in text.splitlines() if ln.startswith("X")]
    assert len(lines) == len(devices) == 9
    assert sorted((n, int(k)) for n, k, *_ in lines) == [("QA", 0)] + [("QB", k) for k in range(8)]
    model = f"sky130_fd_pr__pnp_05v5_{tag}"
    assert {ln[5] for ln in lines} == {model} == {p.model}
    assert {ln[2:5] for ln in lines if ln[0] == "QA"} == {("vss", "vss", "ea")}
    assert {ln[2:5] for ln in lines if ln[0] == "QB"} == {("vss", "vss", "eb")}
    # the kit's subcircuit of that name, with three pins (collector, base, emitter)
    lib = pdk.kit_file(f"libs.ref/sky130_fd_pr/spice/{model}.model.spice").read_text()
    pins = re.search(rf"^\.subckt\s+{model}\s+(.*)$", lib, re.M | re.I)
    assert pins and len(pins[1].split()) == 3
    with pytest.raises(ParameterError, match="3 net names"):
        p.netlist([("QA", ("vss", "ea")), ("QB", ("vss", "vss", "eb"))])


# -- 7. the bias outputs match the core --------------------------------------------------------------
def _core_needs(design):
    """Each output's current at tt from the design's [core] section, A: ib1, isnk, I0 for icm (2 I0),
    and the tail reference from the core's own tail mirror (M11 the diode, M12 and M13 the tail)."""
    c = design["core"]
    tail = next(x for x in c["device"] if x["members"][0][0] == "M11")
    r11, r12, r13 = tail["params"]["ratio"]
    ref = c["itail_ua"] * 1e-6 * r11 / (r12 + r13)
    assert ref == pytest.approx(c["itail_ref_ua"] * 1e-6)
    need = {"icm": 2 * c["i0_ua"] * 1e-6}
    for core in ("a", "b"):
        need |= {f"ib1a_{core}": c["ib1_ua"] * 1e-6, f"ib1b_{core}": c["ib1_ua"] * 1e-6,
                 f"isnk1_{core}": c["isnk_ua"] * 1e-6, f"isnk2_{core}": c["isnk_ua"] * 1e-6,
                 f"itail_{core}": ref}
    return need


def _netlist_currents(cell, i_ptat, i_flat):
    """Each output port's current from the cell's mirrors: PD1 (pg1) carries the PTAT branch current,
    PD2 (pg2) the flat unit; an NMOS mirror's diode carries what the PMOS outputs on its net give it;
    a member carries its units over its diode's units times the diode's current."""
    mirrors = [i for i in cell.instances if isinstance(i.primitive, Mirror)]
    diode = {"pg1": i_ptat, "pg2": i_flat}
    member = {}
    for _ in range(len(mirrors) + 1):
        for inst in mirrors:
            p = inst.primitive
            units = [r * p.multiplier for r in p.ratio]
            net = inst.members[0][1][0]
            if net not in diode:
                feed = [i for (name, nets), i in member.items() if nets[0] == net]
                if not feed:
                    continue
                diode[net] = sum(feed)
            for (name, nets), u in zip(inst.members, units):
                member[(name, nets)] = u / units[0] * diode[net]
    # a mirror whose diode no mirror feeds has no current here; it must drive no output port
    for inst in mirrors:
        if inst.members[0][1][0] not in diode:
            assert not [m for m in inst.members if m[1][0] in cell.ports], f"{inst.names}: an output without a current"
    out = {}
    for (name, nets), i in member.items():
        if nets[0] in cell.ports:
            out[nets[0]] = out.get(nets[0], 0.0) + i
    return out


def test_the_cell_s_mirrors_give_each_output_the_core_s_need(design):
    need = _core_needs(design)
    b = design["bias"]
    cell = cells.load(DESIGN, "bias")
    got = _netlist_currents(cell, b["ptat_ua"] * 1e-6, b["flat_unit_ua"] * 1e-6)
    assert set(got) == set(need) == set(sz_bias.BIAS_PORTS) - {"vdd", "vss"}
    for port, i in need.items():
        assert got[port] == pytest.approx(i, rel=1e-12), port
        assert b["outputs_ua"][port] * 1e-6 == pytest.approx(i, rel=1e-3), port


def test_the_sizer_s_outputs_at_tt_are_the_core_s_need(data, core, sized, design):
    need = _core_needs(design)
    won = sized[0]
    assert won.currents["tt"] == pytest.approx(need, rel=1e-12)
    assert sz_bias.bias_currents(data, "tt", core, won.bias) == pytest.approx(need, rel=1e-12)
    for tc in (True, False):
        assert sz_bias.bias_laws(data, "tt", won.bias, tc) == pytest.approx({"ptat": 1.0, "flat": 1.0, "tail": 1.0})


def test_the_tail_reference_is_its_ptat_and_flat_parts(core, sized, design):
    b = sized[0].bias
    ref = _core_needs(design)["itail_a"]
    tails = [o for o in sz_bias.bias_outputs(core, b) if o["port"].startswith("itail")]
    assert [o["port"] for o in tails] == ["itail_a", "itail_b"]
    for o in tails:
        assert o["ptat"] + o["flat"] == pytest.approx(ref, rel=1e-12)
        assert o["flat"] / ref == pytest.approx(b.tail_share)
        fine = b.i_unit / sz_bias.FINE
        # a part of no units is not drawn (a share of 0 or 1 leaves one of them out)
        assert (o["units"].get("ptat_fine", 0) + o["units"].get("flat_fine", 0)) * fine == pytest.approx(ref)
    # in the netlist: the PTAT (ND) and flat (NFT) fine outputs on each itail port
    cell = cells.load(DESIGN, "bias")
    on = {}
    for inst in cell.instances:
        if isinstance(inst.primitive, Mirror):
            for (name, nets), r in zip(inst.members, inst.primitive.ratio):
                on.setdefault(nets[0], []).append((nets[1], r * inst.primitive.multiplier))
    for port in ("itail_a", "itail_b"):
        want = [("nd", round((1 - b.tail_share) * sz_bias.FINE)), ("nft", round(b.tail_share * sz_bias.FINE))]
        assert sorted(on[port]) == sorted(x for x in want if x[1])


def test_the_committed_bias_netlist_is_the_generated_one():
    cell = cells.load(DESIGN, "bias")
    assert cell.netlist(source="design/integrator.toml") == (ROOT / "cells" / "cci_bias.spice").read_text()


# -- 8. the PTAT and flat currents at tt by hand ------------------------------------------------------
def _device(design, name):
    return next(x for x in design["bias"]["device"] if any(m[0] == name for m in x["members"]))


def test_bias_ptat_and_flat_at_tt_by_hand(data, sized, design):
    k = _kit_rows()["tt"]
    per, head = float(k["r_xhigh_0p69_per_um"]), float(k["r_xhigh_0p69_head"])
    v1, v2 = float(k["veb_w0p68_1u"]), float(k["veb_w0p68_125n"])
    q = _device(design, "QA")["params"]
    assert (q["w"], q["ratio"][0]) == (0.68, 1)
    n = q["ratio"][1]
    rp = _device(design, "RP")["params"]
    r_p = rp["ratio"][0] * (per * rp["l"] + head)
    ip = (v1 - v2) * math.log(n) / math.log(8) / r_p           # the kit run's two points are 1 uA and 125 nA
    b = sized[0].bias
    assert sz_bias.bias_ptat(data, "tt", b) == pytest.approx(ip, rel=1e-12)
    assert ip == pytest.approx(design["bias"]["ptat_ua"] * 1e-6, rel=1e-3)   # the string makes the unit current
    # the flat unit: QA's VEB at ip (logarithmic between the two points) over R2, shared by P5's units
    veb = v1 + (v1 - v2) / math.log(8) * math.log(ip / 1e-6)
    r2 = _device(design, "R2")["params"]
    r_2 = r2["ratio"][0] * (per * r2["l"] + head)
    flat_mirror = _device(design, "P5")
    p5 = flat_mirror["params"]["ratio"][[m[0] for m in flat_mirror["members"]].index("P5")]
    i_flat = veb / r_2 / p5
    assert sz_bias.bias_flat(data, "tt", b) == pytest.approx(i_flat, rel=1e-12)
    assert i_flat == pytest.approx(design["bias"]["flat_unit_ua"] * 1e-6, rel=1e-3)


# -- the K calibration (data/k_calibration.csv, read by the bias stage) -------------------------------
def _kcal(tmp_path, edit=lambda rows: rows, header=True):
    rows = [r for r in (ROOT / "data" / "k_calibration.csv").read_text().splitlines() if not r.startswith("#")]
    body = edit(rows)
    path = tmp_path / "k.csv"
    path.write_text(("# a test copy\n" if header else "") + "\n".join(body) + "\n")
    return path


def test_the_committed_k_calibration_reads_every_corner():
    k = sz_data.read_kcal()
    assert set(k) == set(spice.corners()) and all(0.5 <= x <= 1.5 for x in k.values())


@pytest.mark.parametrize("ratio, ok", [(0.5, True), (0.4999, False), (1.5, True), (1.5001, False), ("nan", False)])
def test_a_k_ratio_just_past_its_range_fails(tmp_path, ratio, ok):
    path = _kcal(tmp_path, lambda rows: [rows[0]] + [",".join(r.split(",")[:3] + [str(ratio)]) if r.startswith("tt,") else r
                                                      for r in rows[1:]])
    if ok:
        assert sz_data.read_kcal(path)["tt"] == pytest.approx(float(ratio))
    else:
        with pytest.raises(SizerError, match="tt"):
            sz_data.read_kcal(path)


@pytest.mark.parametrize("edit, message", [
    (lambda rows: [r for r in rows if not r.startswith("sf_cold,")], "no ratio for ['sf_cold']"),
    (lambda rows: rows + [rows[1]], "twice"),
    (lambda rows: [rows[0]] + [r.replace(r.split(",")[3], "abc") if r.startswith("tt,") else r for r in rows[1:]],
     "is not a number"),
    (lambda rows: [rows[0].replace("ratio", "rate")] + rows[1:], "columns differ"),
])
def test_a_garbled_k_calibration_fails_clearly(tmp_path, edit, message):
    with pytest.raises(SizerError) as exc:
        sz_data.read_kcal(_kcal(tmp_path, edit))
    assert message in str(exc.value)


def test_a_missing_k_calibration_fails_and_the_bias_stage_needs_it(tmp_path, data, core, sized):
    with pytest.raises(SizerError, match="no K calibration"):
        sz_data.load(kcal_csv=tmp_path / "none.csv")
    with pytest.raises(SizerError, match="K calibration"):
        sz_bias.judge_bias(replace(data, kcal=None), core, sized[0].bias)
