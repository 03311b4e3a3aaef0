"""The ACM model's equations (the dissertation's appendix A), for hand calculations, the fit
and the sizer.

Voltages are referred to the bulk and taken as magnitudes for a pfet (the caller flips the
signs: VG = VB - VG, and so on), so one set of equations serves both kinds. Currents in A,
voltages in V, temperatures in degrees C.

    ID = IS (i_f - i_r)                                              (A1)
    IS = IS_sq * W/L,  IS_sq = mu C'ox n phi_t^2 / 2                 (A2)
    VP = (VG - VT0) / n                                              (A5, n constant)
    (VP - VS(D)) / phi_t = sqrt(1 + i_f(r)) - 2 + ln(sqrt(1 + i_f(r)) - 1)   (A6, A7)
    gms(d) = (2 IS / phi_t) (sqrt(1 + i_f(r)) - 1)                   (A8, A9)
    VDSsat = phi_t (sqrt(1 + i_f) + 3)                               (A10)

Saturation is meant where VDS >= VDSsat, triode where VDS < VDSsat; the margin to the
intended region is VDS - VDSsat and VDSsat - VDS respectively (positive: inside).

The body slope. With n constant, VG = VT0 + n (VS + phi_t f(i)): at a fixed current the gate
moves n times the source. A constant-n fit of ID(VG) at VS = 0 absorbs the mobility's fall
into n, so its n overstates the body effect (this kit: n 1.36-1.44 for the nfet and about 2.1
for the pfet, against a follower slope dVG/dVS of 1.19-1.24; douprim.fit, column n_vsb). The
functions below take an optional n_body for the source's part:
    (VP - VS)/phi_t = (VG - VT0 - n_body VS) / (n phi_t)
which equals the plain form at VS = 0 and where n_body = n (the default).
"""
from __future__ import annotations

import math

K_OVER_Q = 8.617333262e-5       # V/K
T0_C = 273.15


class AcmError(ValueError):
    """An argument outside the equations' domain (negative current, no temperature, ...)."""


def phi_t(temp_c: float) -> float:
    """Thermal voltage kT/q at temp_c degrees C."""
    t = temp_c + T0_C
    if not math.isfinite(t) or t <= 0:
        raise AcmError(f"temperature {temp_c} C is not above absolute zero")
    return K_OVER_Q * t


def specific_current(is_sq: float, w: float, l: float) -> float:
    """IS = IS_sq * W/L (A2); W and L in the same unit."""
    if not (is_sq > 0 and w > 0 and l > 0):
        raise AcmError(f"IS_sq, W and L must be positive (got {is_sq}, {w}, {l})")
    return is_sq * w / l


def f_of_i(i: float) -> float:
    """(VP - VS)/phi_t at normalised current i (A6): sqrt(1+i) - 2 + ln(sqrt(1+i) - 1)."""
    if not i > 0:
        raise AcmError(f"normalised current {i} must be positive")
    q = i / (math.sqrt(1.0 + i) + 1.0)      # sqrt(1+i) - 1 without cancellation at small i
    return q - 1.0 + math.log(q)


def i_of_v(v: float) -> float:
    """Inverse of f_of_i: the normalised current at (VP - VS)/phi_t = v.

    With q = sqrt(1+i) - 1 the equation is q + ln q = v + 1, so q = W(e^(v+1)) (Lambert W),
    solved by Newton's method on ln q; i = q^2 + 2q."""
    if not math.isfinite(v):
        raise AcmError(f"(VP - VS)/phi_t = {v} is not finite")
    a = v + 1.0
    # start: q = e^a in weak inversion, q = a - ln a in strong inversion
    x = a if a < 1.0 else math.log(a - math.log(a)) if a > 2.0 else 0.0   # x = ln q
    for _ in range(100):
        q = math.exp(x)
        step = (x + q - a) / (1.0 + q)
        x -= step
        if abs(step) < 1e-14:
            break
    q = math.exp(x)
    return q * q + 2.0 * q


def pinch_off(vg: float, vt0: float, n: float) -> float:
    """VP = (VG - VT0)/n (A5 with n constant); VG referred to the bulk."""
    if not n > 0:
        raise AcmError(f"slope factor n = {n} must be positive")
    return (vg - vt0) / n


def forward_v(vg: float, vs: float, vt0: float, n: float, temp_c: float, n_body: float | None = None) -> float:
    """(VP - VS)/phi_t, with the source's body slope n_body (default n: the plain ACM)."""
    nb = n if n_body is None else n_body
    if not n > 0 or not nb > 0:
        raise AcmError(f"slope factors n = {n}, n_body = {nb} must be positive")
    return (vg - vt0 - nb * vs) / (n * phi_t(temp_c))


def normalised(vg: float, vs: float, vd: float, vt0: float, n: float, temp_c: float,
               n_body: float | None = None) -> tuple[float, float]:
    """(i_f, i_r) from VP - VS and VP - VD (A6, A7); voltages referred to the bulk.
    VP - VD = (VP - VS) - (VD - VS)."""
    v = forward_v(vg, vs, vt0, n, temp_c, n_body)
    return i_of_v(v), i_of_v(v - (vd - vs) / phi_t(temp_c))


def drain_current(vg: float, vs: float, vd: float, vt0: float, n: float, is_sq: float,
                  w: float, l: float, temp_c: float, n_body: float | None = None) -> float:
    """ID = IS (i_f - i_r) (A1); positive from drain to source when VD > VS."""
    i_f, i_r = normalised(vg, vs, vd, vt0, n, temp_c, n_body)
    return specific_current(is_sq, w, l) * (i_f - i_r)


def gms(i: float, is_: float, temp_c: float) -> float:
    """Source (or drain) transconductance (2 IS/phi_t)(sqrt(1+i) - 1) (A8, A9) at normalised
    current i (i_f for the source, i_r for the drain)."""
    if i < 0 or not is_ > 0:
        raise AcmError(f"normalised current {i} must be >= 0 and IS {is_} positive")
    return 2.0 * is_ / phi_t(temp_c) * (math.sqrt(1.0 + i) - 1.0)


def gm_over_id(i_f: float, n: float, temp_c: float) -> float:
    """Gate transconductance over drain current in saturation: gms/(n ID) =
    2 / (n phi_t (sqrt(1+i_f) + 1))."""
    if not i_f > 0 or not n > 0:
        raise AcmError(f"i_f = {i_f} and n = {n} must be positive")
    return 2.0 / (n * phi_t(temp_c) * (math.sqrt(1.0 + i_f) + 1.0))


def vdssat(i_f: float, temp_c: float) -> float:
    """VDSsat = phi_t (sqrt(1 + i_f) + 3) (A10)."""
    if i_f < 0:
        raise AcmError(f"normalised current {i_f} must be >= 0")
    return phi_t(temp_c) * (math.sqrt(1.0 + i_f) + 3.0)


def saturation_margin(vds: float, i_f: float, temp_c: float) -> float:
    """VDS - VDSsat: positive in saturation (VDS a magnitude for a pfet)."""
    return vds - vdssat(i_f, temp_c)


def triode_margin(vds: float, i_f: float, temp_c: float) -> float:
    """VDSsat - |VDS|: positive in triode (either sign of VDS, the channel is symmetric)."""
    return vdssat(i_f, temp_c) - abs(vds)


def in_saturation(vds: float, i_f: float, temp_c: float) -> bool:
    return saturation_margin(vds, i_f, temp_c) >= 0.0


def in_triode(vds: float, i_f: float, temp_c: float) -> bool:
    return triode_margin(vds, i_f, temp_c) > 0.0


def vs_for_current(ids: float, vg: float, vt0: float, n: float, is_: float, temp_c: float,
                   n_body: float | None = None) -> float:
    """The source voltage (bulk-referred) at which a saturated device with gate at vg carries
    ids: VS = VP - phi_t f(ids/IS), i.e. (VG - VT0 - n phi_t f) / n_body."""
    if not ids > 0:
        raise AcmError(f"current {ids} must be positive")
    nb = n if n_body is None else n_body
    if not n > 0 or not nb > 0:
        raise AcmError(f"slope factors n = {n}, n_body = {nb} must be positive")
    return (vg - vt0 - n * phi_t(temp_c) * f_of_i(ids / is_)) / nb


def vg_for_current(ids: float, vs: float, vt0: float, n: float, is_: float, temp_c: float,
                   n_body: float | None = None) -> float:
    """The gate voltage (bulk-referred) at which a saturated device with source at vs carries
    ids: VG = VT0 + n (VS + phi_t f(ids/IS))  (the dissertation's eq. 21-22 form), with the
    source's term n_body VS."""
    if not ids > 0:
        raise AcmError(f"current {ids} must be positive")
    nb = n if n_body is None else n_body
    if not n > 0 or not nb > 0:
        raise AcmError(f"slope factors n = {n}, n_body = {nb} must be positive")
    return vt0 + nb * vs + n * phi_t(temp_c) * f_of_i(ids / is_)
