"""The ACM equations (douprim.acm, the dissertation's appendix A), each against a hand
calculation written beside it."""
import math

import pytest

from douprim import acm
from douprim.acm import AcmError

PT = 8.617333262e-5 * 300.15          # phi_t at 27 C = 0.02586492 V


def test_thermal_voltage_by_hand():
    assert acm.phi_t(27.0) == pytest.approx(PT, rel=1e-12)
    assert acm.phi_t(-40.0) == pytest.approx(8.617333262e-5 * 233.15, rel=1e-12)   # 0.0200913 V
    with pytest.raises(AcmError):
        acm.phi_t(-273.15)


def test_specific_current_by_hand():
    # IS = IS_sq W/L (A2): 100 nA a square, W/L = 4/2: 200 nA
    assert acm.specific_current(1e-7, 4.0, 2.0) == pytest.approx(2e-7)
    with pytest.raises(AcmError):
        acm.specific_current(1e-7, 0.0, 2.0)


def test_f_of_i_by_hand():
    # (A6) i = 3: sqrt(4) - 2 + ln(2 - 1) = 0;  i = 8: 3 - 2 + ln 2 = 1.693147
    assert acm.f_of_i(3.0) == pytest.approx(0.0, abs=1e-12)
    assert acm.f_of_i(8.0) == pytest.approx(1.0 + math.log(2.0))
    # weak inversion: i = 1e-4: q = sqrt(1.0001) - 1 = 4.99988e-5, f = q - 1 + ln q = -10.9035
    q = math.sqrt(1.0001) - 1
    assert acm.f_of_i(1e-4) == pytest.approx(q - 1 + math.log(q))
    with pytest.raises(AcmError):
        acm.f_of_i(0.0)


@pytest.mark.parametrize("v", [-12.0, -3.0, 0.0, 1.0 + math.log(2.0), 5.0, 40.0])
def test_i_of_v_inverts_f_of_i(v):
    assert acm.f_of_i(acm.i_of_v(v)) == pytest.approx(v, abs=1e-9)


def test_i_of_v_by_hand():
    assert acm.i_of_v(0.0) == pytest.approx(3.0)              # q = 1
    assert acm.i_of_v(1.0 + math.log(2.0)) == pytest.approx(8.0)   # q = 2
    with pytest.raises(AcmError):
        acm.i_of_v(float("nan"))


def test_pinch_off_by_hand():
    # (A5) VP = (VG - VT0)/n = (1.0 - 0.5)/1.25 = 0.4 V
    assert acm.pinch_off(1.0, 0.5, 1.25) == pytest.approx(0.4)
    with pytest.raises(AcmError):
        acm.pinch_off(1.0, 0.5, 0.0)


def test_forward_and_reverse_currents_by_hand():
    # VT0 0.5, n 1.25, VG 1.0: VP = 0.4 V. VS = 0.4: (VP - VS)/phi_t = 0, i_f = 3.
    # VD = 0.4 + phi_t (1 + ln 2)... i.e. (VP - VD)/phi_t = -(1 + ln 2): i_r = i_of_v(-1.693)
    i_f, i_r = acm.normalised(1.0, 0.4, 0.4 + PT * (1 + math.log(2)), 0.5, 1.25, 27.0)
    assert i_f == pytest.approx(3.0)
    assert i_r == pytest.approx(acm.i_of_v(-(1 + math.log(2))))
    # at VD = VS the two are equal and ID = 0
    assert acm.drain_current(1.0, 0.4, 0.4, 0.5, 1.25, 1e-7, 2.0, 1.0, 27.0) == pytest.approx(0.0, abs=1e-18)


def test_drain_current_by_hand():
    # (A1) i_f = 3 (VS = VP), VD far above: i_r ~ 0; IS = 100 nA x 2 = 200 nA: ID = 600 nA
    ids = acm.drain_current(1.0, 0.4, 1.4, 0.5, 1.25, 1e-7, 2.0, 1.0, 27.0)
    assert ids == pytest.approx(6e-7, rel=1e-6)


def test_body_slope_by_hand():
    # (VP - VS)/phi_t = (VG - VT0 - n_body VS)/(n phi_t): VG 0.74, VT0 0.5, VS 0.2, n_body 1.2: 0
    assert acm.forward_v(0.74, 0.2, 0.5, 1.5, 27.0, 1.2) == pytest.approx(0.0, abs=1e-12)
    # without n_body it is the plain form: (0.74 - 0.5)/1.5 - 0.2 = -0.04 V
    assert acm.forward_v(0.74, 0.2, 0.5, 1.5, 27.0) == pytest.approx(-0.04 / PT)


def test_source_transconductance_by_hand():
    # (A8) gms = (2 IS/phi_t)(sqrt(1+i) - 1): IS 100 nA, i = 3: 2e-7/0.0258649 = 7.7325 uS
    assert acm.gms(3.0, 1e-7, 27.0) == pytest.approx(2e-7 / PT)
    assert acm.gms(0.0, 1e-7, 27.0) == 0.0
    with pytest.raises(AcmError):
        acm.gms(-1.0, 1e-7, 27.0)


def test_gm_over_id_by_hand():
    # 2/(n phi_t (sqrt(1+i)+1)): n 1.5, i = 3: 2/(1.5 x 0.0258649 x 3) = 17.18 /V;
    # weak inversion tends to 1/(n phi_t) = 25.78 /V
    assert acm.gm_over_id(3.0, 1.5, 27.0) == pytest.approx(2 / (1.5 * PT * 3))
    assert acm.gm_over_id(1e-9, 1.5, 27.0) == pytest.approx(1 / (1.5 * PT), rel=1e-6)


def test_vdssat_by_hand():
    # (A10) phi_t (sqrt(1+i) + 3): i = 3: 5 phi_t = 0.129325 V; i = 0: 4 phi_t
    assert acm.vdssat(3.0, 27.0) == pytest.approx(5 * PT)
    assert acm.vdssat(0.0, 27.0) == pytest.approx(4 * PT)


def test_region_tests_just_past_each_limit():
    sat = 5 * PT
    assert acm.in_saturation(sat + 1e-6, 3.0, 27.0) and not acm.in_saturation(sat - 1e-6, 3.0, 27.0)
    assert acm.in_triode(sat - 1e-6, 3.0, 27.0) and not acm.in_triode(sat + 1e-6, 3.0, 27.0)
    assert acm.triode_margin(-(sat - 1e-6), 3.0, 27.0) == pytest.approx(1e-6)       # either sign of VDS
    assert acm.saturation_margin(sat + 0.1, 3.0, 27.0) == pytest.approx(0.1)


def test_source_and_gate_for_a_current_by_hand():
    # IS 100 nA, ID 300 nA: i = 3, f = 0: VS = VP = (VG - VT0)/n; with n_body: (VG - VT0)/n_body
    assert acm.vs_for_current(3e-7, 1.0, 0.5, 1.25, 1e-7, 27.0) == pytest.approx(0.4)
    assert acm.vs_for_current(3e-7, 1.0, 0.5, 1.25, 1e-7, 27.0, 1.0) == pytest.approx(0.5)
    # and back: VG = VT0 + n_body VS + n phi_t f = 0.5 + 1.2 x 0.2 + 0 = 0.74 V
    assert acm.vg_for_current(3e-7, 0.2, 0.5, 1.5, 1e-7, 27.0, 1.2) == pytest.approx(0.74)
    with pytest.raises(AcmError):
        acm.vs_for_current(0.0, 1.0, 0.5, 1.25, 1e-7, 27.0)
    with pytest.raises(AcmError):
        acm.vg_for_current(3e-7, 0.2, 0.5, 1.5, 1e-7, 27.0, 0.0)
