"""The kit's wide xhigh_po and MOS capacitance columns (douprim.fitcaps, called by douprim.fit): the two
splits on hand cases, a value missing, garbled or not positive, the deck's new devices, and one real
run of the tt deck against hand values read from the kit's own cards."""
import math
import re
from dataclasses import fields

import pytest

from douprim import fit, fitcaps, pdk, spice

COX, COV, CJ, CJSW = 8e-15, 2e-16, 1e-15, 1e-16          # F/um2, F/um, F/um2, F/um: a hand case
EPS_OX = 3.9 * 8.854e-12                                  # F/m
FET_CARD = "libs.tech/combined/continuous/models_fet.spice"
FET_TT = "libs.tech/combined/continuous/parameters_fet_tt.spice"


# -- the two splits -------------------------------------------------------------------------------
def test_gate_split_of_a_hand_case_in_either_order():
    c = [COX * 10 * l + 2 * COV * 10 for l in (10, 2)]
    assert fitcaps.gate_split(*c, w=10, lengths=(10, 2)) == pytest.approx((COX, COV), rel=1e-9)
    assert fitcaps.gate_split(c[1], c[0], w=10, lengths=(2, 10)) == pytest.approx((COX, COV), rel=1e-9)


def test_junction_split_of_a_hand_case_in_either_order():
    (a1, p1), (a2, p2) = (fitcaps.junction_geometry(s) for s in fitcaps.JUNCTION_STRIPS)
    assert (a1, p1, a2, p2) == pytest.approx((2.9, 20.58, 29.0, 25.8))
    c1, c2 = CJ * a1 + CJSW * p1, CJ * a2 + CJSW * p2
    assert fitcaps.junction_split(c1, c2) == pytest.approx((CJ, CJSW), rel=1e-9)
    strips = fitcaps.JUNCTION_STRIPS[::-1]
    assert fitcaps.junction_split(c2, c1, strips=strips) == pytest.approx((CJ, CJSW), rel=1e-9)


def test_devices_that_do_not_separate_the_unknowns_fail():
    with pytest.raises(fitcaps.CapsError, match="gate capacitance"):
        fitcaps.gate_split(1e-13, 1e-13, lengths=(4, 4))
    with pytest.raises(fitcaps.CapsError, match="drain junction"):
        fitcaps.junction_split(1e-15, 1e-15, strips=(0.29, 0.29))
    with pytest.raises(fitcaps.CapsError, match="drain junction"):
        fitcaps.junction_split(float("nan"), 1e-15)


# -- printed values to columns ------------------------------------------------------------------------
def printed_case(cov=COV) -> dict:
    """The values the deck prints, made from the hand case (cgso = cgdo = cov W, cgg the rest)."""
    out = {}
    for kind in fitcaps.KINDS:
        for k, l in enumerate(fitcaps.GATE_L):
            ov = cov * fitcaps.GATE_W
            out[f"@{fitcaps.path(kind, 'g', k)}[cgg]"] = COX * fitcaps.GATE_W * l
            out[f"@{fitcaps.path(kind, 'g', k)}[cgso]"] = ov
            out[f"@{fitcaps.path(kind, 'g', k)}[cgdo]"] = ov
        for k, s in enumerate(fitcaps.JUNCTION_STRIPS):
            a, p = fitcaps.junction_geometry(s)
            out[f"@{fitcaps.path(kind, 'j', k)}[capbd]"] = CJ * a + CJSW * p
    assert sorted(out) == sorted(fitcaps.prints())
    return out


def kit_row(values) -> dict:
    return {"r_xhigh_5p73_per_um": 350.7, "r_xhigh_5p73_head": 32.3, **fitcaps.mos_values("tt", values)}


def test_printed_values_give_the_columns():
    row = kit_row(printed_case())
    for kind in fitcaps.KINDS:
        got = [row[f"{q}_{kind}_{u}"] for q, u in (("cox", "f_per_um2"), ("cov", "f_per_um"),
                                                     ("cj", "f_per_um2"), ("cjsw", "f_per_um"))]
        assert got == pytest.approx([COX, COV, CJ, CJSW], rel=1e-9)
    fitcaps.check("tt", row)
    assert fit.kit_caps("tt", {"r_xhigh_5p73_per_um": 350.7, "r_xhigh_5p73_head": 32.3}, printed_case()) == row


def test_a_missing_or_garbled_printed_value_fails_naming_corner_and_column():
    key = f"@{fitcaps.path('pfet', 'j', 1)}[capbd]"
    vals = printed_case()
    del vals[key]
    with pytest.raises(fit.FitError, match=re.escape(f"fs_hot: cj_pfet_f_per_um2: the deck printed no {key}")):
        fit.kit_caps("fs_hot", {}, vals)
    key = f"@{fitcaps.path('nfet', 'g', 0)}[cgso]"
    for bad in (float("nan"), float("inf"), "2.46e-15x"):
        vals = printed_case()
        vals[key] = bad
        with pytest.raises(fit.FitError, match=r"sf_cold: cox_nfet_f_per_um2: .* is not a finite number"):
            fit.kit_caps("sf_cold", {}, vals)


def test_a_column_that_is_not_positive_fails_naming_corner_and_column():
    # printed overlaps of -1e-17 F a um: the overlap solves negative, C'ox and the junction stay as they were
    with pytest.raises(fit.FitError, match=r"tt: cov_nfet_f_per_um = -1e-17 is not a finite positive value"):
        fit.kit_caps("tt", {"r_xhigh_5p73_per_um": 350.7, "r_xhigh_5p73_head": 32.3}, printed_case(cov=-1e-17))


@pytest.mark.parametrize("x, ok", [(1e-300, True), (0.0, False), (-1e-300, False), (float("inf"), False),
                                   (float("nan"), False), (None, False), ("7", False)])
def test_check_just_past_zero_and_not_a_number(x, ok):
    row = kit_row(printed_case())
    row["r_xhigh_5p73_head"] = x
    if x is None:
        del row["r_xhigh_5p73_head"]
    if ok:
        fitcaps.check("tt", row)
    else:
        with pytest.raises(fitcaps.CapsError, match="tt: r_xhigh_5p73_head"):
            fitcaps.check("tt", row)


# -- the deck, the kit file's columns and header ------------------------------------------------------
def test_the_deck_renders_the_new_devices_and_prints():
    text = fit.deck("tt", spice.corners()["tt"])
    lines = text.splitlines()
    for l in fit.RES_LENGTHS:
        assert f"XRW{l} rw{l} 0 0 sky130_fd_pr__res_xhigh_po_5p73 l={l}" in lines
        assert f"IRW{l} 0 rw{l} 1e-06" in lines
        assert f"print r_xhigh_{l} r_high_{l} r_x5p73_{l}" in lines
    assert "XCGN0 0 vtop 0 0 sky130_fd_pr__nfet_01v8 W=10 L=10 nf=1" in lines
    assert "XCGN1 0 vtop 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1" in lines
    assert "XCGP1 vtop 0 vtop vtop sky130_fd_pr__pfet_01v8 W=10 L=2 nf=1" in lines
    assert "XCJN1 jn 0 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=29 pd=25.8" in lines
    assert "XCJP0 jp vtop vtop vtop sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 pd=20.58" in lines
    assert "Vjn jn 0 0.5" in lines and "Vjp vtop jp 0.5" in lines
    prints = [ln[len("print "):] for ln in lines if ln.startswith("print @")]
    assert prints == fitcaps.prints() and len(prints) == 16
    assert lines.index("op") < lines.index(f"print {prints[0]}") < next(
        k for k, ln in enumerate(lines) if ln.startswith("ac "))          # printed at the operating point
    assert set(fitcaps.prints()) <= set(fit.scalar_names())


def test_the_kit_row_and_header_carry_the_new_columns():
    assert [f.name for f in fields(fit.KitRow)] == fit.KIT_COLUMNS
    assert fit.KIT_COLUMNS[-len(fitcaps.COLUMNS):] == fitcaps.COLUMNS
    head = fit.kit_header(list(spice.corners()))
    for words in ("r_xhigh_5p73_per_um", "cox_<kind>_f_per_um2", "cov_<kind>_f_per_um", "cj_<kind>_f_per_um2",
                  "cjsw_<kind>_f_per_um", "cgg + cgso + cgdo = C'ox W L + 2 C_ov W", "capbd = CJ ad + CJSW pd",
                  "0.5 V reverse"):
        assert words in head, words


# -- the kit's cards ----------------------------------------------------------------------------------
def card_bins(model: str) -> list[dict]:
    """The .model bins inside the kit's subckt of model (continuous models), each as lower-cased
    name -> value text; fails when the subckt or its bins are not found."""
    text = pdk.kit_file(FET_CARD).read_text()
    m = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends\s+{model}\s*$", text, re.M | re.S)
    assert m, f"no subckt {model} in {FET_CARD}"
    out = []
    for b in re.finditer(r"^\.model\s+\S+\s+[np]mos\s*\n((?:[+*].*\n|\s*\n)*)", m.group(0), re.M):
        body = " ".join(ln[1:] for ln in b.group(1).splitlines() if ln.startswith("+"))
        out.append({k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", body)})
    assert len(out) > 10, f"{model}: {len(out)} bins"
    return out


def card_text(model: str, key: str, w: float | None = None, lengths=()) -> str:
    """One value of the bins holding W x each of lengths (um; every bin when w is None): they must agree."""
    got = set()
    for b in card_bins(model):
        lo, hi, wlo, whi = (float(b[k]) for k in ("lmin", "lmax", "wmin", "wmax"))
        if w is None or (wlo <= w * 1e-6 <= whi and any(lo <= l * 1e-6 <= hi for l in lengths)):
            got.add(b[key])
    assert len(got) == 1, f"{model} {key}: {got}"
    return got.pop()


def card_value(model: str, key: str, w: float | None = None, lengths=()) -> float:
    return float(card_text(model, key, w, lengths))


def tt_param(name: str) -> float:
    """A parameter of the tt corner file written {number+corner_factor*number} (corner_factor 1 at tt)."""
    m = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+.\deE]+)\+corner_factor\*([-+.\deE]+)\}}",
                  pdk.kit_file(FET_TT).read_text(), re.M)
    assert m, f"no {name} in {FET_TT}"
    return float(m[1]) + float(m[2])


# -- one real run of the tt deck ------------------------------------------------------------------------
@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    run = fit.run_corner("tt", folder=tmp_path_factory.mktemp("fitcaps") / "tt")
    _, kit, _ = fit.analyse(run)
    return run, kit


def test_tt_wide_resistor_per_um_against_the_card_s_widths(tt):
    """per_um(5p73)/per_um(0p69) = weff(0.69)/weff(5.73), weff = w - 0.056 + 2 sw_polycd (the card's
    res_xhigh_po; at tt 0.634 / 5.674 = 0.11174; came out equal to 5 digits)."""
    _, kit = tt
    card = pdk.kit_file(fit.CARD).read_text()
    m = re.search(r"\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?weff\s*=\s*\{w-([\d.]+)\+2\*sw_polycd\}", card, re.S)
    assert m, "the card's res_xhigh_po weff changed form"
    weff = lambda w: w - float(m[1]) + 2 * tt_param("sw_polycd")          # noqa: E731
    want = weff(0.69) / weff(5.73)
    assert kit["r_xhigh_5p73_per_um"] / kit["r_xhigh_0p69_per_um"] == pytest.approx(want, rel=0.02)
    assert 0 < kit["r_xhigh_5p73_head"] < 100


@pytest.mark.parametrize("kind", fitcaps.KINDS)
def test_tt_cox_near_eps_over_toxe(tt, kind):
    """C'ox against eps_ox / toxe with the card's toxe (one value in every bin of the subckt): nfet
    4.148 nm, 8.33 fF/um2 against 7.84 (-5.8 %); pfet 4.23 nm, 8.16 against 7.50 (-8.2 %); BSIM4's
    capacitive oxide is thicker by the charge centroid and the poly's depletion."""
    _, kit = tt
    toxe = card_value(fitcaps.MODELS[kind], "toxe")
    assert kit[f"cox_{kind}_f_per_um2"] == pytest.approx(EPS_OX / toxe * 1e-12, rel=0.15)
    assert kit[f"cox_{kind}_f_per_um2"] < EPS_OX / toxe * 1e-12


@pytest.mark.parametrize("kind, ratio", [("nfet", 0.67), ("pfet", 1.40)])
def test_tt_overlap_against_cgso_by_the_kit_s_relation(tt, kind, ratio):
    """C_ov is not the printed cgso a um (at tt 0.67 of it for nfet, 1.40 times for pfet: more than
    30 % apart by design): BSIM4's capacitive length is L - 2 dlc, so C_ov = cgso/W - C'ox dlc, with
    the card's dlc of the bins of W 10 x L 10 and 2 (nfet 9.88 nm, pfet -3 nm). Came out within
    2.5 % (nfet) and 7.8 % (pfet) of that; the rest is not traced (the two lengths lie in bins of
    other k1 and vth0)."""
    run, kit = tt
    cgso = fitcaps.cgso_per_um("tt", run["values"], kind)
    cov, cox = kit[f"cov_{kind}_f_per_um"], kit[f"cox_{kind}_f_per_um2"]
    assert cov / cgso == pytest.approx(ratio, abs=0.03)
    dlc = card_value(fitcaps.MODELS[kind], "dlc", fitcaps.GATE_W, fitcaps.GATE_L) * 1e6      # um
    assert cov == pytest.approx(cgso - cox * dlc, rel=0.10)


@pytest.mark.parametrize("kind, cj_param", [("nfet", "sw_nsd_pw_cj"), ("pfet", "sw_psd_nw_cj")])
def test_tt_junction_area_against_the_card(tt, kind, cj_param):
    """CJ against the card's cjs (the tt parameter) at 0.5 V reverse, BSIM4's tempmod = 0:
    cjs (1 + tcj dT) (1 + 0.5/(pbs - tpb dT))^-mjs, dT = 27 - tnom; nfet 1.071 fF/um2 against 1.058
    (-1.2 %), pfet 0.608 against 0.598 (-1.6 %): the gate edge's share lands mostly in CJSW."""
    _, kit = tt
    model, w, ls = fitcaps.MODELS[kind], fitcaps.GATE_W, (fitcaps.JUNCTION_L,)
    assert card_text(model, "cjs", w, ls) == f"{{{cj_param}}}"          # the corner's parameter
    cjs = tt_param(cj_param)
    dt = 27.0 - card_value(model, "tnom", w, ls)
    pb = card_value(model, "pbs", w, ls) - card_value(model, "tpb", w, ls) * dt
    hand = cjs * (1 + card_value(model, "tcj", w, ls) * dt) * (1 + fitcaps.VJ / pb) ** -card_value(model, "mjs", w, ls)
    assert kit[f"cj_{kind}_f_per_um2"] == pytest.approx(hand * 1e-12, rel=0.03)


def test_tt_values_are_finite_and_positive(tt):
    _, kit = tt
    fitcaps.check("tt", kit)
    assert all(math.isfinite(kit[c]) for c in fitcaps.COLUMNS)
