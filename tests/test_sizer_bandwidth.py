"""The core sizer's bandwidth condition, degeneration string and tail ratio (douprim.sizer.core,
douprim.sizer.core_search; design review D1, D3, D7), on the committed data files."""
import math
from dataclasses import replace

import pytest

from douprim import acm, pdk
from douprim import fit as fitmod
from douprim.sizer import core as sz_core, core_search as sz_search, data as sz_data
from douprim.sizer.devices import Mos, gm, i_f, row
from douprim.sizer import SizerError


@pytest.fixture(scope="module")
def data():
    return sz_data.load()


@pytest.fixture(scope="module")
def design(data):
    return sz_search.build(data, sz_search.read_choice())


# -- the gate capacitance of the ACM ------------------------------------------------------------------
def test_the_gate_capacitance_runs_from_weak_to_strong_inversion_as_the_acm_says(data, monkeypatch):
    dev = Mos("nfet", 4.0, 8.0)
    cox = data.kit["tt"].cox_nfet_f_per_um2 * dev.area
    n = row(data, "tt", dev).n
    # weak inversion: no channel charge, only the depletion's share (n - 1)/n of C'ox W L
    monkeypatch.setattr(sz_core, "i_f", lambda *a: 1e-9)
    assert sz_core.gate_cap(data, "tt", dev, 1e-6) == pytest.approx((n - 1) / n * cox, rel=1e-6)
    # deep strong inversion: Cgs -> 2/3 C'ox W L, and Cgb the depletion's share of the third left
    monkeypatch.setattr(sz_core, "i_f", lambda *a: 1e12)
    assert sz_core.gate_cap(data, "tt", dev, 1e-6) == pytest.approx(2 / 3 * cox + (n - 1) / n * cox / 3, rel=1e-4)


def test_the_load_pole_by_hand_at_tt(data, design):
    """p = gm9 / (2 pi C_d8), C_d8 summed here from the kit run's coefficients term by term."""
    d = design
    k = data.kit["tt"]
    ft = sz_core.fu_terms(data, "tt", d, True)
    i9 = ft["itail"] / 2
    q = math.sqrt(1 + i_f(data, "tt", d.load, i9)) - 1
    n = row(data, "tt", d.load).n
    cox = k.cox_nfet_f_per_um2 * d.load.area
    cgs = 2 / 3 * cox * q * (q + 3) / (q + 2) ** 2
    gate = cgs + (n - 1) / n * (cox - cgs)
    w9, w8 = d.load.unit_w * d.load.units, d.pair.unit_w * d.pair.units
    junction = (d.load.units * (k.cj_nfet_f_per_um2 * pdk.DIFF_STRIP * d.load.unit_w
                                + k.cjsw_nfet_f_per_um * 2 * (d.load.unit_w + pdk.DIFF_STRIP))
                + d.pair.units * (k.cj_pfet_f_per_um2 * pdk.DIFF_STRIP * d.pair.unit_w
                                  + k.cjsw_pfet_f_per_um * 2 * (d.pair.unit_w + pdk.DIFF_STRIP)))
    c = 2 * gate + 3 * k.cov_nfet_f_per_um * w9 + junction + k.cov_pfet_f_per_um * w8
    got = sz_core.load_pole(data, "tt", d)
    assert got["c"] == pytest.approx(c, rel=1e-9)
    assert got["pole_hz"] == pytest.approx(gm(data, "tt", d.load, i9) / (2 * math.pi * c), rel=1e-9)


@pytest.mark.parametrize("scale, fails", [(1.001, False), (0.999, True)])
def test_the_bandwidth_condition_just_inside_and_just_past_its_limit(data, design, monkeypatch, scale, fails):
    """The least pole over the corners at 5 MHz x scale: just under it the design fails."""
    real = sz_core.load_pole

    def pole(data_, corner, d, ft=None):
        out = real(data_, corner, d, ft)
        least = min(real(data_, c, d)["pole_hz"] for c in data_.corners)
        return dict(out, pole_hz=out["pole_hz"] / least * sz_core.BW_POLE_MIN_HZ * scale)
    monkeypatch.setattr(sz_core, "load_pole", pole)
    v = sz_core.judge(data, design, with_stack=False)
    assert any(f.startswith("load pole") for f in v.fails) == fails
    assert (v.slack["bandwidth"] < 0) == fails


def test_the_least_pole_is_the_one_judged_in_either_order(data, design, monkeypatch):
    real = sz_core.load_pole
    for low in ("tt", "fs_hot"):
        def pole(data_, corner, d, ft=None, low=low):
            out = real(data_, corner, d, ft)
            return dict(out, pole_hz=1e6 if corner == low else 9e6)
        monkeypatch.setattr(sz_core, "load_pole", pole)
        v = sz_core.judge(data, design, with_stack=False)
        assert f"load pole 1.00 MHz at {low}" in " ".join(v.fails)


def test_a_kit_table_without_the_capacitance_columns_fails(tmp_path):
    lines = fitmod.KIT_CSV.read_text().splitlines()
    k = [i for i, ln in enumerate(lines) if ln.startswith("corner,")][0]
    cols = lines[k].split(",")
    drop = cols.index("cox_nfet_f_per_um2")
    out = lines[:k] + [",".join(x for j, x in enumerate(ln.split(",")) if j != drop) for ln in lines[k:]]
    path = tmp_path / "kit.csv"
    path.write_text("\n".join(out) + "\n")
    with pytest.raises(SizerError, match="columns"):
        sz_data.load(kit_csv=path)


# -- the degeneration's string ---------------------------------------------------------------------
def test_the_string_takes_the_fewest_units_and_makes_the_resistance(data):
    one = sz_core.r_unit(data, "tt", sz_core.RES_KIND, sz_core.RES_W, sz_search.RES_L_MAX)
    for r_half, want in ((0.5 * one, 1), (one, 1), (1.001 * one, 2), (3.9 * one, 4)):
        units, l = sz_search.degen_string(data, r_half)
        assert units == want
        assert units * sz_core.r_unit(data, "tt", sz_core.RES_KIND, sz_core.RES_W, l) == pytest.approx(r_half, rel=2e-3)


def test_a_string_past_its_units_or_too_short_fails(data):
    one = sz_core.r_unit(data, "tt", sz_core.RES_KIND, sz_core.RES_W, sz_search.RES_L_MAX)
    with pytest.raises(SizerError, match="needs more than 4 units"):
        sz_search.degen_string(data, 4.001 * one)
    with pytest.raises(SizerError, match="shorter than"):
        sz_search.degen_string(data, 100.0)


def test_the_resistor_without_the_card_tc_divides_the_body_only(data):
    kind, w = sz_core.RES_KIND, sz_core.RES_W
    for c in ("tt", "ss_cold_rclow", "ff_hot_rclow"):
        head = sz_core.r_unit(data, c, kind, w, 0.0)
        with_tc = sz_core.r_unit(data, c, kind, w, 20.0) - head
        without = sz_core.r_unit(data, c, kind, w, 20.0, tc=False) - sz_core.r_unit(data, c, kind, w, 0.0, tc=False)
        k = data.kit[c]
        assert with_tc / without == pytest.approx(sz_core.xhigh_tc_factor(k, data.corners[c]["temp"]), rel=1e-9)
    # the card's TC raises xhigh_po cold and lowers it hot (tc1 < 0)
    assert sz_core.r_unit(data, "ss_cold_rclow", kind, w, 20.0) > sz_core.r_unit(data, "ss_cold_rclow", kind, w, 20.0, tc=False)
    assert sz_core.r_unit(data, "ff_hot_rclow", kind, w, 20.0) < sz_core.r_unit(data, "ff_hot_rclow", kind, w, 20.0, tc=False)


def test_a_resistor_with_no_kit_run_fails(data):
    with pytest.raises(SizerError, match="no kit run of a xhigh_po unit 2.85 um wide"):
        sz_core.r_unit(data, "tt", "xhigh_po", 2.85, 10.0)


# -- the tail's ratio ---------------------------------------------------------------------------------
@pytest.mark.parametrize("itail, ratio", [(1e-6, (1, 2, 2)), (2e-6, (1, 4, 4)), (4e-6, (1, 8, 8))])
def test_the_tail_mirror_keeps_its_reference_at_a_quarter_microamp(design, itail, ratio):
    d = replace(design, itail=itail)
    assert d.tail_ratio == ratio
    assert d.tail_ref == pytest.approx(sz_core.TAIL_REF_A)


@pytest.mark.parametrize("itail", [1.1e-6, 0.25e-6])
def test_a_tail_that_is_no_whole_number_of_unit_pairs_fails(design, itail):
    with pytest.raises(SizerError, match="not a whole number"):
        replace(design, itail=itail).tail_ratio
    with pytest.raises(SizerError, match="not a whole number"):
        sz_search.tail_units(itail)


def test_no_load_meeting_the_bandwidth_gives_the_one_with_the_highest_least_pole(data, design, monkeypatch):
    monkeypatch.setattr(sz_core, "BW_POLE_MIN_HZ", 1e12)
    monkeypatch.setattr(sz_search, "BW_POLE_MIN_HZ", 1e12)
    got = sz_search.load_candidates(data, design)
    assert len(got) == 1
    best = max((Mos("nfet", w, l, units=u) for u in sz_search.LOAD_UNITS for w in sz_search.LOAD_W
                for l in sz_search.LOAD_LS),
               key=lambda x: min(sz_core.load_pole(data, c, replace(design, load=x),
                                                   {"itail": design.itail * sz_core.tail_law(data, c, True, design.tail_veb)})["pole_hz"]
                                 for c in data.corners))
    assert got[0] == best


def test_the_sizer_s_wiring_on_vc_is_the_drawn_core_s_extraction_within_five_percent():
    vc = sz_data.read_parasitics()["vc"]
    assert sz_core.VC_WIRING_F_PER_UM2 == pytest.approx(vc["c_f"] / vc["mim_area_um2"], rel=0.05)
