"""Per-corner device and kit helpers of the sizer: a logical MOS device (Mos), its current,
voltages and transconductance from the fitted ACM (douprim.acm on data/acm_fit.csv), its A_VT, and
the kit's values per corner (data/kit_corners.csv): the xhigh_po string with and without the card's
TC, the tail's and the flat reference's laws, the PNPs' VEB and delta-VEB."""
from __future__ import annotations

import math
from dataclasses import dataclass

from douprim import acm, spice
from douprim import fit as fitmod

from douprim.sizer.data import Data, NARROW_W, SizerError


# -- a logical device ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Mos:
    """A logical device: total W and L of `units` unit devices (unit_w x unit_l), in parallel
    or (series=True) in series."""
    kind: str
    unit_w: float
    unit_l: float
    units: int = 1
    series: bool = False

    @property
    def w(self) -> float:
        return self.unit_w if self.series else self.unit_w * self.units

    @property
    def l(self) -> float:
        return self.unit_l * self.units if self.series else self.unit_l

    @property
    def area(self) -> float:
        return self.unit_w * self.unit_l * self.units


def avt(data, dev: Mos) -> float:
    """A_VT of a device's kind and width class, V m."""
    return data.avt[(dev.kind, "narrow" if dev.unit_w <= NARROW_W else "wide")] * 1e-9


# -- device physics from the fit --------------------------------------------------------------
def row(data: Data, corner: str, dev: Mos):
    try:
        return fitmod.row_for(data.fit, corner, dev.kind, dev.unit_w, fitmod.grid_length(dev.unit_l))
    except fitmod.FitError as exc:
        raise SizerError(str(exc)) from None


def spec_i(data, corner, dev: Mos) -> float:
    """Specific current IS of the whole device."""
    return acm.specific_current(row(data, corner, dev).is_sq_a, dev.w, dev.l)


def i_f(data, corner, dev, ids) -> float:
    return ids / spec_i(data, corner, dev)


def temp(data, corner) -> float:
    return data.corners[corner]["temp"]


def vdsat(data, corner, dev, ids) -> float:
    return acm.vdssat(i_f(data, corner, dev, ids), temp(data, corner))


def vg_sat(data, corner, dev, ids, vs) -> float:
    """Bulk-referred gate voltage of a saturated device at source vs carrying ids; the fit's n
    for the gate and its follower slope n_vsb for the source (douprim.acm, 'The body slope')."""
    r = row(data, corner, dev)
    return acm.vg_for_current(ids, vs, r.vt0_v, r.n, spec_i(data, corner, dev), temp(data, corner), r.n_vsb)


def vs_sat(data, corner, dev, ids, vg) -> float:
    r = row(data, corner, dev)
    return acm.vs_for_current(ids, vg, r.vt0_v, r.n, spec_i(data, corner, dev), temp(data, corner), r.n_vsb)


def gm(data, corner, dev, ids) -> float:
    """Gate transconductance in saturation, gms/n."""
    r = row(data, corner, dev)
    return acm.gms(i_f(data, corner, dev, ids), spec_i(data, corner, dev), temp(data, corner)) / r.n


def gm_over_id(data, corner, dev, ids) -> float:
    return gm(data, corner, dev, ids) / ids


# -- kit values per corner -------------------------------------------------------------------------
def xhigh_tc_factor(k, temp_c: float) -> float:
    """The card's body TC on xhigh_po at temp_c over its value at the card's tnom (architecture 2.3)."""
    return spice.xhigh_tc_factor(k.xhigh_tc1, k.xhigh_tc2, k.xhigh_tnom, temp_c)


def r_xhigh(data, corner: str, tc: bool) -> float:
    """Ohm per um of the xhigh_po_0p69 string at a corner. The kit run has the card's TC restored
    (every deck header does: douprim.spice); tc=False divides it out again, which is what ngspice
    alone would give (f_u 'without TC', architecture 2.3)."""
    k = data.kit[corner]
    r = k.r_xhigh_0p69_per_um
    return r if tc else r / xhigh_tc_factor(k, temp(data, corner))


def tail_law(data, corner: str, tc: bool, veb_share: float = 0.0) -> float:
    """The tail at a corner over tt: (1 - s) PTAT + s VEB/R (architecture 2.3's VEB/R share)."""
    if not 0.0 <= veb_share <= 1.0:
        raise SizerError(f"VEB/R share {veb_share} is not within 0-1")
    return (1 - veb_share) * tail_scale(data, corner, tc) + veb_share * flat_scale(data, corner, tc)


def tail_scale(data, corner: str, tc: bool) -> float:
    """The PTAT tail's value at a corner over its value at tt: I ~ T / R_xhigh (delta-VEB over the
    bias cell's xhigh_po string, architecture 2.3), R per corner from the kit run, with the card's
    TC where tc is set (at both ends, so tt is 1)."""
    t, t0 = temp(data, corner), temp(data, "tt")
    return ((t + acm.T0_C) / (t0 + acm.T0_C)) * (r_xhigh(data, "tt", tc) / r_xhigh(data, corner, tc))


def flat_scale(data, corner: str, tc: bool) -> float:
    """A VEB/R current (the W3p40 PNP at 1 uA over the xhigh_po string) at a corner over tt: the
    flat reference's law before any mix is chosen (the bias cell's issue picks the mix)."""
    k, k0 = data.kit[corner], data.kit["tt"]
    return (k.veb_w3p40_1u / k0.veb_w3p40_1u) * (r_xhigh(data, "tt", tc) / r_xhigh(data, corner, tc))


# -- picking over per-corner rows ---------------------------------------------------------------
def lowest(rows: list[dict], key: str) -> dict:
    """The row with the least value of key (the first on a tie)."""
    if not rows:
        raise SizerError("nothing to pick from")
    return min(rows, key=lambda r: r[key])


def highest(rows: list[dict], key: str) -> dict:
    """The row with the greatest value of key (the first on a tie)."""
    if not rows:
        raise SizerError("nothing to pick from")
    return max(rows, key=lambda r: r[key])


# -- the PNPs (kit run: VEB at 1 uA and 125 nA per corner) ----------------------------------------
PNP_VEB = {"W0p68L0p68": ("veb_w0p68_1u", "veb_w0p68_125n"), "W3p40L3p40": ("veb_w3p40_1u", "veb_w3p40_125n")}
PNP_RUN_RATIO = 8.0            # the kit run's two PNP currents, 1 uA and 125 nA (douprim.fit)


def pnp_veb(data, corner: str, pnp: str, i: float) -> float:
    """VEB of one diode-connected unit at current i, logarithmic between the kit run's two points."""
    if pnp not in PNP_VEB:
        raise SizerError(f"unknown PNP {pnp!r} (one of {list(PNP_VEB)})")
    if not (i > 0 and math.isfinite(i)):
        raise SizerError(f"PNP current {i!r} is not positive")
    k = data.kit[corner]
    v1, v2 = (getattr(k, c) for c in PNP_VEB[pnp])
    if not v1 > v2 > 0:
        raise SizerError(f"{corner}: PNP {pnp} VEB at 1 uA ({v1}) is not above VEB at 125 nA ({v2}) > 0")
    return v1 + (v1 - v2) / math.log(PNP_RUN_RATIO) * math.log(i / 1e-6)


def pnp_dveb(data, corner: str, pnp: str, n: int) -> float:
    """eta phi_t ln N: the kit run's VEB difference at a current ratio of 8, scaled to ln N."""
    if n < 2:
        raise SizerError(f"a PNP ratio of {n} makes no delta-VEB")
    return (pnp_veb(data, corner, pnp, 1e-6) - pnp_veb(data, corner, pnp, 1e-6 / PNP_RUN_RATIO)) \
        * math.log(n) / math.log(PNP_RUN_RATIO)


def xres(data, corner: str, units: int, l: float, tc: bool = True) -> float:
    """A string of xhigh_po_0p69 units, l um each: body per um (the card's TC restored, or divided
    out with tc=False) times l plus the heads, per unit."""
    return units * (r_xhigh(data, corner, tc) * l + data.kit[corner].r_xhigh_0p69_head)
