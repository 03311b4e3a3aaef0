"""The two cores on the bias cell (douprim.studies.core_on_bias): the tt point in CI (regions of
both cells, K_core of each core and f_u against the sizer), and the study's own pieces."""
import math

import pytest

from douprim.studies import core_on_bias as cob


def _vals(a=(1.30e-6, 1.45e-6, 1.50e-6, 1.35e-6), b=(1.30e-6, 1.15e-6, 1.10e-6, 1.25e-6), iin=(1e-6, -1e-6)):
    """ngspice's printed values: i(vout) is minus the output current."""
    out = {"iin_up": iin[0], "iin_dn": iin[1]}
    for side, xs in (("a", a), ("b", b)):
        for key, x in zip(("up1", "up2", "dn1", "dn2"), xs):
            out[f"i{side}_{key}"] = -x
    return out


def test_k_cores_by_hand():
    k = cob.k_cores(_vals())
    # A rises 0.15 uA in 3 us under +1 uA and falls 0.15 uA under -1 uA: 5e4 /s; B the mirror image
    assert k["k_a"] == pytest.approx(0.15e-6 / 3e-6 / 1e-6)
    assert k["k_b"] == pytest.approx(0.15e-6 / 3e-6 / 1e-6)


def test_a_core_that_integrates_with_the_wrong_sign_fails():
    with pytest.raises(cob.StudyError, match="not positive"):
        cob.k_cores(_vals(a=(1.45e-6, 1.30e-6, 1.35e-6, 1.50e-6)))


@pytest.mark.parametrize("iin", [(0.4e-6, -1e-6), (1e-6, -0.4e-6), (-1e-6, 1e-6)])
def test_a_test_input_that_is_not_one_microamp_fails(iin):
    with pytest.raises(cob.StudyError, match="test input"):
        cob.k_cores(_vals(iin=iin))


def test_a_missing_transient_value_fails():
    v = _vals()
    del v["ib_dn2"]
    with pytest.raises(cob.StudyError, match="ib_dn2"):
        cob.k_cores(v)


def test_least_in_both_orders_and_empty():
    assert cob.least({"M1": 0.2, "M2": -0.01}) == ("M2", -0.01)
    assert cob.least({"M2": -0.01, "M1": 0.2}) == ("M2", -0.01)
    with pytest.raises(cob.StudyError):
        cob.least({})


def test_per_member_takes_each_member_s_least_unit():
    m = cob.per_member({"M7_0": 0.3, "M7_1": 0.1, "M2_0": 0.2, "NS2": 0.05})
    assert m == {"M7": 0.1, "M2": 0.2, "NS2": 0.05}


def test_judge_flags_a_corner_outside_the_window_and_off_the_sizer(monkeypatch):
    monkeypatch.setattr(cob, "predictions", lambda: ({"tt": {"fu": 37e3, "k": 1.0, "tail": 1.0},
                                                      "sf_cold": {"fu": 30e3, "k": 1.0, "tail": 1.0}},
                                                     (28e3, 52e3), type("D", (), {"m_sub": 2, "i0": 1.25e-6, "mim_units": 9,
                                                                                 "mim_side": 17.0, "tail_veb": 0.4})))
    marg = {"ngspice": {s: {"M1_0": 0.1} for s in ("a", "b", "bias")},
            "acm": {s: {"M1": 0.1} for s in ("a", "b", "bias")}}
    k_in = 37e3 * 2 * math.pi / 2 / 2            # K_A = K_B giving 37 kHz with M = 2
    k_low = 27.9e3 * 2 * math.pi / 2 / 2         # just under the window, 7% under the sizer
    rows = [dict(corner="tt", k_a=k_in, k_b=k_in, iout_a=1, iout_b=1, icm=2, idd=1, **marg),
            dict(corner="sf_cold", k_a=k_low, k_b=k_low, iout_a=1, iout_b=1, icm=2, idd=1, **marg)]
    j = cob.judge(rows)
    tt, sf = j["rows"]
    assert tt["in_window"] and tt["agrees"] and tt["fu"] == pytest.approx(37e3)
    assert not sf["in_window"] and sf["agrees"]
    rows[1]["k_a"] = rows[1]["k_b"] = 30e3 * 0.899 * 2 * math.pi / 4     # just past 10% under the sizer
    assert not cob.judge(rows)["rows"][1]["agrees"]


@pytest.fixture(scope="module")
def tt():
    return cob.judge([cob.run_corner("tt", True)])["rows"][0]


def test_tt_f_u_within_ten_percent_of_the_sizer_and_in_the_window(tt):
    assert tt["agrees"] and tt["in_window"]
    assert tt["k_a"] == pytest.approx(tt["k_b"], rel=0.05)       # the two cores alike


def test_tt_every_transistor_of_both_cells_in_its_region(tt):
    for check in ("ngspice", "acm"):
        for cell in ("a", "b", "bias"):
            assert tt[check][cell][1] > 0.030, (check, cell, tt[check][cell])


def test_tt_outputs_held_at_half_of_icm(tt):
    assert tt["iout_a"] == pytest.approx(tt["icm"] / 2, rel=1e-3)
    assert tt["icm"] == pytest.approx(2.5e-6, rel=0.10)


def test_the_command_writes_its_document_and_never_the_calibration(monkeypatch, tmp_path):
    """The command with its runs stubbed: the document is written; the K calibration is the core AC
    study's (its AC crossing) and this study leaves it alone."""
    doc = tmp_path / "doc.md"
    before = cob.KCAL_CSV.read_bytes()
    monkeypatch.setattr(cob, "run_all", lambda *a, **k: [])
    monkeypatch.setattr(cob, "judge", lambda results: "j")
    monkeypatch.setattr(cob, "doc", lambda j, s: "doc")
    monkeypatch.setattr(cob, "DOC", doc)
    assert cob.main([]) == 0
    assert doc.read_text() == "doc"
    assert cob.KCAL_CSV.read_bytes() == before
