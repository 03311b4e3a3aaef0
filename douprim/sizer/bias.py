"""The bias cell cci_bias (architecture 2.3; design review R2, R7, C1, C8): its laws per corner,
outputs, margins, compliance at the core's voltages, the bias sizer's search, and the bias stage that
sets the core's tail share and re-centres its C on the simulated K calibration."""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from douprim import acm

from douprim.sizer.data import DESIGN, SizerError, read_table, window
from douprim.sizer.devices import (Mos, PNP_VEB, highest, lowest, pnp_dveb, pnp_veb, r_xhigh, row, spec_i, temp, vdsat,
                                   vg_sat, vs_sat, xres)
from douprim.sizer.writers import table_toml
from douprim.sizer.core import (Design, FLAT_SPREAD, REGION_MARGIN_V, SINK_UNIT_A, TONES_PEAK_A, Verdict,
                                centre_scale, fu_terms, judge, least_margin, stack)
from douprim.sizer.core_search import Choice, build


# cci_bias: two loops on one 1:N PNP array (QA one unit in the middle of QB's N).
#  PTAT loop: P1 feeds QA's emitter ea, P2 the string Rp from rb to QB's emitter eb. An NMOS pair (N1 on
#    rb, N2 on ea) on a tail of twice the loop's own current (NT1, from ND) steers: N2's drain is PD1,
#    the diode of the PTAT PMOS mirror (PD1, P1, P2, PN), N1's a matched dummy diode PX1. PD1 carries
#    half the tail only with the pair balanced, so the loop holds V(rb) = V(ea): I = dVEB / Rp,
#    dVEB = eta phi_t ln N. The loop has one high-impedance node less than an OTA driving the mirror
#    (the first form, with an OTA, an NMOS driver and a MiM at the OTA's output, rang in the core-on-bias
#    transient: its flat loop had two high-impedance nodes, the OTA's output and the 1.4 MOhm string).
#  Flat loop: P5 feeds the string R2 from y to vss; a pair (N3 on y, N4 on ea) on a tail of twice the
#    flat unit (NT2, from NFT) and one fine PTAT unit (NE2, from ND: it starts the loop from zero)
#    steers into PD2 and the dummy PX2: V(y) = V(ea) sets I = VEB_A / R2, VEB of QA at the PTAT current.
#    With the card's TC, VEB's fall with temperature and the xhigh_po string's nearly cancel.
#  NMOS mirrors: ND (PTAT, fine units: the PTAT pair's tail, the start-up sense, the flat loop's
#    start, the tails' PTAT parts), NFT (flat, fine units: the flat pair's tail, the tails' flat parts),
#    NF (flat, sink units: isnk, icm).
#  Start-up: PST (long PMOS, gate on vss) charges su; NS2 (ND's mirror) holds su low once the PTAT
#    current runs; NST (gate su) pulls PD1's diode down while su is high (the zero-current state).
BIAS_PNP = "W0p68L0p68"        # the smaller PNP: a 3x3 array of it is about a fifth of the W3p40's area
BIAS_N = (8, 24)               # QB units: a 3x3 and a 5x5 centroid array
BIAS_UNIT_A = SINK_UNIT_A      # 0.25 uA: a PMOS unit of either law at tt, and a sink unit
FINE = 10                      # fine NMOS units to one unit current (the tails' references: shares k/10)
TAIL_SHARES = tuple(k / FINE for k in range(FINE + 1))
XRES_W = 0.69                  # um, the strings' width (the kit run's xhigh_po_0p69)
XRES_UNIT_L_MAX = 50.0         # um, one string unit at most
P5_UNITS = 2                   # PMOS flat units into R2 (0.5 uA at tt)
P_UNIT = (4.0, 4.0)            # pfet unit of both PMOS mirrors (W, L um)
SINK_UNIT = (5.0, 2.0)         # nfet sink unit (the core study's bench mirrors: SINK_UNIT_A a unit)
FINE_UNITS = ((1.0, 8.0), (2.0, 4.0))   # nfet fine unit, BIAS_UNIT_A / FINE a unit
OTA_PAIR = (16.0, 1.0)         # nfet unit of each loop's pair: wide and short, so the pair's VGS leaves
                               # its tail room at the hot corners, where VEB is lowest
OTA_PAIR_UNITS = (2, 4, 8)     # units a side (ABBA)
PST_UNIT = (0.5, 20.0)         # pfet unit of the start-up's trickle, in series (W 0.42 at L 20 hits a
                               # model bin with a negative Pclm at ss: ngspice refuses it)
PST_UNITS = (10, 20, 30)
NST = (0.5, 2.0)               # nfet, the start-up's pull-downs NST (PD1's diode) and NST2 (PD2's)
NS2_FINE = 4                   # NS2, the start-up's sense, in units of FINE fine units (4 PTAT units: a
                               # trickle short enough to charge PST's own channel quickly; the first
                               # cell, NS2 of one unit on a 30-unit trickle, left its zero state 25 us
                               # after a 10 us ramp and its flat loop 30 us later, kicked only by NE2)
STARTUP_RATIO_MIN = 3.0        # NS2's sink over the trickle at every corner: su low once running
TT_CURRENT_TOL = 0.005         # each loop's current at tt against the unit the outputs are counted in
BIAS_MARGIN_V = REGION_MARGIN_V
BIAS_PORTS = ["vdd", "vss", "ib1a_a", "ib1b_a", "isnk1_a", "isnk2_a", "itail_a",
              "ib1a_b", "ib1b_b", "isnk1_b", "isnk2_b", "itail_b", "icm"]


@dataclass(frozen=True)
class Bias:
    pnp: str
    n: int                      # QB units
    tail_share: float           # s: the tail's VEB/R share, k/FINE
    rp_units: int               # the PTAT string: units of xhigh_po_0p69, rp_l um each
    rp_l: float
    r2_units: int               # the flat string
    r2_l: float
    pst_units: int              # the start-up trickle's series units
    pair_units: int = 4         # OTA_PAIR units a side of each loop's pair
    fine: tuple = (2.0, 4.0)    # the fine nfet unit (W, L um)
    i_unit: float = BIAS_UNIT_A

    @property
    def pair(self) -> Mos:
        return Mos("nfet", *OTA_PAIR, units=self.pair_units)

    def fine_dev(self, units: int = FINE) -> Mos:
        return Mos("nfet", *self.fine, units=units)


def bias_ptat(data, corner: str, b: Bias, tc: bool = True) -> float:
    """The PTAT branch current (PD1, P1, P2 each): dVEB / Rp."""
    return pnp_dveb(data, corner, b.pnp, b.n) / xres(data, corner, b.rp_units, b.rp_l, tc)


def bias_flat(data, corner: str, b: Bias, tc: bool = True) -> float:
    """One flat PMOS unit's current: VEB of QA at the PTAT current over R2, shared by P5's units."""
    return pnp_veb(data, corner, b.pnp, bias_ptat(data, corner, b, tc)) / xres(data, corner, b.r2_units, b.r2_l, tc) / P5_UNITS


def bias_laws(data, corner: str, b: Bias, tc: bool = True) -> dict:
    """The two laws at a corner over their tt values, and the tail's mix (1 - s) PTAT + s flat."""
    p = bias_ptat(data, corner, b, tc) / bias_ptat(data, "tt", b, tc)
    f = bias_flat(data, corner, b, tc) / bias_flat(data, "tt", b, tc)
    return {"ptat": p, "flat": f, "tail": (1 - b.tail_share) * p + b.tail_share * f}


def whole(x: float, what: str) -> int:
    """x as a whole number of units (within 0.1%), or SizerError."""
    if not (isinstance(x, (int, float)) and math.isfinite(x)):
        raise SizerError(f"{what}: {x!r} units is not a number")
    k = round(x)
    if k < 1 or abs(x - k) > 1e-3 * max(1.0, abs(x)):
        raise SizerError(f"{what}: {x:.4g} units is not a whole number of at least 1")
    return k


def bias_outputs(d: Design, b: Bias) -> list[dict]:
    """Every output port: its kind (PMOS source or NMOS sink), its current at tt from the PTAT and
    the flat law, and the units that make it. Both cores take ib1a, ib1b (sources), isnk1, isnk2
    (sinks) and itail (a sink: the core's tail mirror draws its reference through it); the
    common-mode loop takes icm, a flat sink of 2 I0 (architecture 2.4: iout_A + iout_B against a
    bias current)."""
    ref = d.tail_ref
    fine = b.i_unit / FINE
    out = []
    for core in ("a", "b"):
        for port in ("ib1a", "ib1b"):
            out.append({"port": f"{port}_{core}", "kind": "source", "ptat": 0.0, "flat": d.ib1,
                        "units": {"flat": whole(d.ib1 / b.i_unit, f"{port} of {d.ib1 * 1e6:g} uA")}})
        for port in ("isnk1", "isnk2"):
            out.append({"port": f"{port}_{core}", "kind": "sink", "ptat": 0.0, "flat": d.isnk,
                        "units": {"flat": whole(d.isnk / b.i_unit, f"{port} of {d.isnk * 1e6:g} uA")}})
        units = {}
        if b.tail_share < 1:
            units["ptat_fine"] = whole((1 - b.tail_share) * ref / fine, "the tail reference's PTAT part")
        if b.tail_share > 0:
            units["flat_fine"] = whole(b.tail_share * ref / fine, "the tail reference's flat part")
        out.append({"port": f"itail_{core}", "kind": "sink", "ptat": (1 - b.tail_share) * ref,
                    "flat": b.tail_share * ref, "units": units})
    out.append({"port": "icm", "kind": "sink", "ptat": 0.0, "flat": 2 * d.i0,
                "units": {"flat": whole(2 * d.i0 / b.i_unit, f"icm of {2 * d.i0 * 1e6:g} uA")}})
    return out


def bias_currents(data, corner: str, d: Design, b: Bias, tc: bool = True) -> dict:
    """port -> its current at a corner (the tt value of each part times its law)."""
    law = bias_laws(data, corner, b, tc)
    return {o["port"]: o["ptat"] * law["ptat"] + o["flat"] * law["flat"] for o in bias_outputs(d, b)}


def _pmos(units=1):
    return Mos("pfet", *P_UNIT, units=units)


def trickle(data, corner: str, b: Bias) -> float:
    """The start-up's trickle: PST (pst_units of PST_UNIT in series, gate on vss) saturated with
    its whole VSG = VDD (su near vss in the running state), from the fitted ACM."""
    dev = Mos("pfet", *PST_UNIT, units=b.pst_units, series=True)
    r = row(data, corner, dev)
    vdd = data.corners[corner]["vdd"]
    try:
        v = acm.forward_v(vdd, 0.0, r.vt0_v, r.n, temp(data, corner), r.n_vsb)
        return spec_i(data, corner, dev) * acm.i_of_v(v)
    except acm.AcmError as exc:
        raise SizerError(f"{corner}: start-up trickle: {exc}") from None


def bias_margins(data, corner: str, d: Design, b: Bias) -> dict:
    """Each bias transistor's margin to its intended region (V) at one corner, from the fitted ACM,
    and the start-up ratio (NS2's sink over the trickle; not a voltage)."""
    vdd = data.corners[corner]["vdd"]
    ip = bias_ptat(data, corner, b)
    fu = bias_flat(data, corner, b)
    ea = pnp_veb(data, corner, b.pnp, ip)
    pair = b.pair
    m = {}
    for name, i in (("1", ip), ("2", fu)):        # each side of a pair carries its loop's unit current
        t = vs_sat(data, corner, pair, i, ea)     # the pairs' inputs at ea (rb, y held there)
        pg = vdd - vg_sat(data, corner, _pmos(), i, 0.0)    # PD and the dummy PX: drains of the pair
        m[f"NT{name}"] = t - vdsat(data, corner, b.fine_dev(2 * FINE), 2 * i)
        m[f"pair {name}"] = (pg - t) - vdsat(data, corner, pair, i)
    m["P1/P2"] = (vdd - ea) - vdsat(data, corner, _pmos(), ip)
    m["P5"] = (vdd - ea) - vdsat(data, corner, _pmos(P5_UNITS), P5_UNITS * fu)
    m["start-up ratio"] = NS2_FINE * ip / trickle(data, corner, b)
    return m


def compliance(data, corner: str, d: Design, b: Bias, law: dict | None = None) -> dict:
    """Each kind of output's margin at the voltage the core puts on it (the core's stack at this
    corner at the bias cell's laws, its output at I0 +- 0.5/M uA and its input at rest and at
    +-2 uA: the least of them): the sinks at the core's lowest VS, the ib1 sources at the highest
    ib1a/ib1b, the tail reference at VDD - VSG11."""
    law = law or bias_laws(data, corner, b)
    vdd = data.corners[corner]["vdd"]
    swing = 0.5e-6 / d.m_sub
    flat = law["flat"]
    cases = [stack(data, corner, d, flat, d.i0 * flat + s, iin, True, law["tail"])
             for s in (-swing, swing) for iin in (0.0, TONES_PEAK_A, -TONES_PEAK_A)]
    bad = [c for c in cases if c["fails"]]
    if bad:
        raise SizerError(f"{corner}: the core's stack has no solution at the bias cell's laws ({bad[0]['fails']})")
    vs_lo = min(c["vs"] for c in cases)
    ib1_hi = max(max(c["ib1a"], c["ib1b"]) for c in cases)
    sink = Mos("nfet", *SINK_UNIT, units=round(d.isnk / b.i_unit))
    ref = d.tail_ref * law["tail"]
    m11 = Mos("pfet", d.tail.unit_w, d.tail.unit_l, units=d.tail_ratio[0])
    fine = b.fine_dev()
    return {"vs_low": vs_lo, "ib1_high": ib1_hi,
            "sinks": vs_lo - vdsat(data, corner, sink, d.isnk * flat),
            "ib1 sources": (vdd - ib1_hi) - vdsat(data, corner, _pmos(round(d.ib1 / b.i_unit)), d.ib1 * flat),
            "tail reference": (vdd - vg_sat(data, corner, m11, ref, 0.0)) - vdsat(data, corner, fine, ref),
            "core least": least_margin(cases)}


def string_for(data, r_target: float) -> tuple[int, float]:
    """(units, l): the fewest xhigh_po_0p69 units of at most XRES_UNIT_L_MAX um that make r_target at tt."""
    from douprim.primitives.resistor import ResistorString
    k = data.kit["tt"]
    per, head = r_xhigh(data, "tt", True), k.r_xhigh_0p69_head
    if not (r_target > 0 and math.isfinite(r_target)):
        raise SizerError(f"string of {r_target!r} ohm")
    units = max(1, math.ceil(r_target / (per * XRES_UNIT_L_MAX + head) - 1e-9))
    l = round((r_target / units - head) / per, 2)
    if not ResistorString.LMIN <= l <= XRES_UNIT_L_MAX:
        raise SizerError(f"a string of {r_target / 1e3:.1f} kOhm needs units of {l} um, outside "
                         f"{ResistorString.LMIN}-{XRES_UNIT_L_MAX} um")
    return units, l


def build_bias(data, d: Design, n: int, share: float, pst_units: int, pair_units: int = 4,
               fine: tuple = (2.0, 4.0), pnp: str = BIAS_PNP, i_unit: float = BIAS_UNIT_A) -> Bias:
    """The strings for a PTAT branch current and a flat unit current of i_unit at tt."""
    rp_units, rp_l = string_for(data, pnp_dveb(data, "tt", pnp, n) / i_unit)
    r2_units, r2_l = string_for(data, pnp_veb(data, "tt", pnp, i_unit) / (P5_UNITS * i_unit))
    return Bias(pnp, n, share, rp_units, rp_l, r2_units, r2_l, pst_units, pair_units, tuple(fine), i_unit)


@dataclass
class BiasVerdict:
    bias: Bias
    laws: dict = field(default_factory=dict)          # corner -> bias_laws (with the card's TC)
    laws_notc: dict = field(default_factory=dict)     # corner -> bias_laws without it
    currents: dict = field(default_factory=dict)      # corner -> port -> A
    fu: list = field(default_factory=list)            # fu_terms per corner at the bias laws (TC), times the
                                                      # simulated K calibration (fu_sizer: without it)
    fu_sizer: list = field(default_factory=list)
    c_factor: float = 1.0                             # the factor on f_u that centres the calibrated spread
    margins: dict = field(default_factory=dict)       # corner -> bias_margins
    compliance: dict = field(default_factory=dict)    # corner -> compliance
    fails: list = field(default_factory=list)
    fu_room: float = 0.0                              # least ln-distance of f_u to the window's edges

    @property
    def least_margin(self) -> float:
        """The least margin of a bias transistor over the corners (V; the start-up ratio aside)."""
        vals = [x for m in self.margins.values() for k, x in m.items() if k != "start-up ratio"]
        return min(vals) if vals else -math.inf

    @property
    def ok(self) -> bool:
        return not self.fails


def judge_bias(data, d: Design, b: Bias, centred: bool = False) -> BiasVerdict:
    """Every condition of the bias cell: the flat law within FLAT_SPREAD and f_u (the core at the
    bias cell's tail law) within the window at every corner with the card's TC; every bias
    transistor and every output's compliance with BIAS_MARGIN_V; the start-up ratio; tt currents
    equal to the core's (whole units). centred: judge the window on f_u as the bias stage's C would
    centre it (the search compares candidates so); otherwise on the design as it is."""
    lo, hi = window(data.spec)
    v = BiasVerdict(b)
    bias_outputs(d, b)               # fails unless every current is a whole number of units
    for name, law in (("PTAT branch", bias_ptat), ("flat unit", bias_flat)):
        i_tt = law(data, "tt", b)
        if abs(i_tt / b.i_unit - 1) > TT_CURRENT_TOL:
            v.fails.append(f"the {name} current at tt is {i_tt * 1e6:.4g} uA, not {b.i_unit * 1e6:g} uA "
                           f"within {TT_CURRENT_TOL:.1%} (the strings' lengths)")
    for c in data.corners:
        v.laws[c] = bias_laws(data, c, b, True)
        v.laws_notc[c] = bias_laws(data, c, b, False)
        v.currents[c] = bias_currents(data, c, d, b)
        f = fu_terms(data, c, d, True, v.laws[c]["tail"])
        v.fu_sizer.append(f)
        if data.kcal is None:
            raise SizerError("the bias stage needs the K calibration (data/k_calibration.csv)")
        v.fu.append(dict(f, fu=f["fu"] * data.kcal[c], kcal=data.kcal[c]))
        v.margins[c] = bias_margins(data, c, d, b)
        v.compliance[c] = compliance(data, c, d, b, v.laws[c])
    for c, law in v.laws.items():
        if not FLAT_SPREAD[0] <= law["flat"] <= FLAT_SPREAD[1]:
            v.fails.append(f"flat law {law['flat']:.3f} of tt at {c}, outside {FLAT_SPREAD[0]:g}-{FLAT_SPREAD[1]:g}")
    f_lo, f_hi = lowest(v.fu, "fu"), highest(v.fu, "fu")
    v.c_factor = centre_scale(v.fu, lo, hi)
    v.fu_room = (math.log(hi / lo) - math.log(f_hi["fu"] / f_lo["fu"])) / 2     # each side, once centred
    k = v.c_factor if centred else 1.0
    if f_lo["fu"] * k < lo or f_hi["fu"] * k > hi:
        v.fails.append(f"f_u {f_lo['fu'] * k / 1e3:.1f} kHz ({f_lo['corner']}) to {f_hi['fu'] * k / 1e3:.1f} kHz "
                       f"({f_hi['corner']}) leaves {lo / 1e3:g}-{hi / 1e3:g} kHz" + (" once centred" if centred else ""))
    for c, m in v.margins.items():
        for dev, x in m.items():
            if dev == "start-up ratio":
                if x < STARTUP_RATIO_MIN:
                    v.fails.append(f"start-up: NS2 sinks {x:.2f} x the trickle at {c}, under {STARTUP_RATIO_MIN:g}")
            elif x < BIAS_MARGIN_V:
                v.fails.append(f"{dev} margin {x * 1e3:.0f} mV at {c}, under {BIAS_MARGIN_V * 1e3:g}")
    for c, m in v.compliance.items():
        for what in ("sinks", "ib1 sources", "tail reference"):
            if m[what] < BIAS_MARGIN_V:
                v.fails.append(f"{what} compliance {m[what] * 1e3:.0f} mV at {c}, under {BIAS_MARGIN_V * 1e3:g}")
        if m["core least"][2] < REGION_MARGIN_V:
            v.fails.append(f"the core's stack at the bias laws: {m['core least'][2] * 1e3:.0f} mV "
                           f"({m['core least'][1]}, {m['core least'][0]}) at {c}")
    return v


def better_bias(v: BiasVerdict, best: BiasVerdict | None, share0: float) -> bool:
    """Met beats unmet (and among the unmet, fewer failures); then the wider room of f_u in the
    window once centred (rounded to 0.1%; the bias stage centres it by C), then the share nearer the
    core's own (share0), then fewer PNP units, the smaller pair, the smaller fine unit (W*L), the larger least margin
    of the bias transistors (0.1 mV), the shorter trickle."""
    if best is None:
        return True
    if v.ok != best.ok:
        return v.ok

    def key(x):
        b = x.bias
        return (-round(x.fu_room, 3), round(abs(b.tail_share - share0), 6), b.n, b.pair_units,
                b.fine[0] * b.fine[1], -round(x.least_margin, 4), b.pst_units)
    if not v.ok:
        return (len(v.fails),) + key(v) < (len(best.fails),) + key(best)
    return key(v) < key(best)




def bias_stage(data, ch: Choice) -> tuple[Choice, Verdict, BiasVerdict, list]:
    """The bias cell for the core of a choice, then the core's tail share set to the bias cell's and
    its C re-centred on the calibrated f_u at the bias cell's laws (c_scale). Returns the updated
    choice, the core's verdict on it, the bias verdict on the updated core, and every candidate.
    c_scale is taken from the core built with c_scale 1 (the search's centred C) at the new share, so
    it does not depend on the c_scale the choice came with: a second pass on its own result changes
    nothing, and the search's choice and the design file's own settle on the same c_scale (the MiM's
    0.01 um grid left a band of c_scales that an iterated re-centring would each have kept)."""
    d = build(data, ch)
    bv, tried = size_bias(data, d)
    new = replace(ch, tail_veb=bv.bias.tail_share, c_scale=1.0)
    bv = judge_bias(data, build(data, new), bv.bias)
    new = replace(new, c_scale=round(1.0 / bv.c_factor, 4))
    d2 = build(data, new)
    return new, judge(data, d2), judge_bias(data, d2, bv.bias), tried


SETTLE_PASSES = 3              # bias stages at most before the choice must stop changing


def settled_bias_stage(data, ch: Choice, passes: int = SETTLE_PASSES) -> tuple[Choice, Verdict, BiasVerdict, list]:
    """The bias stage repeated on its own result until the choice no longer changes; returns that
    last pass, whose candidates were judged on the settled core (the one the design file holds).
    From the core search's choice (c_scale 1) this takes two passes, from the design file's own one
    (--bias-only): so both commands write the same design file and the same bias report. A choice
    still changing after `passes` fails."""
    for _ in range(passes):
        out = bias_stage(data, ch)
        if out[0] == ch:
            return out
        ch = out[0]
    raise SizerError(f"the bias stage did not settle in {passes} passes (last c_scale {ch.c_scale:g}, "
                     f"tail share {ch.tail_veb:g})")


def size_bias(data, d: Design) -> tuple[BiasVerdict, list[BiasVerdict]]:
    """The bias cell for the sized core: PNP ratio, tail share and trickle over their choices;
    returns the winner and every candidate judged."""
    best, tried = None, []
    for n in BIAS_N:
        for share in TAIL_SHARES:
            for pst in PST_UNITS:
                for pu in OTA_PAIR_UNITS:
                    for fine in FINE_UNITS:
                        b = build_bias(data, d, n, share, pst, pu, fine)
                        try:
                            v = judge_bias(data, d, b, centred=True)
                        except SizerError as exc:      # e.g. the core's stack has no solution at its laws
                            v = BiasVerdict(b, fails=[str(exc)], fu_room=-math.inf)
                        tried.append(v)
                        if better_bias(v, best, d.tail_veb):
                            best = v
    if best is None:
        raise SizerError("no bias cell to choose from")
    return best, tried


# -- the design file's [sizer_bias] table ---------------------------------------------------------
def bias_choice_toml(b: Bias) -> str:
    return table_toml("sizer_bias", "the bias sizer's choice (douprim.sizer.Bias); bias_devices() makes the "
                       "[bias] above from it", b)


def read_bias(path: Path = DESIGN) -> Bias:
    """The Bias a design file's [bias] section was built from (its [sizer_bias] table)."""
    kw = read_table(path, "sizer_bias", Bias)
    if kw["pnp"] not in PNP_VEB:
        raise SizerError(f"{path}: [sizer_bias] pnp {kw['pnp']!r} is not one of {list(PNP_VEB)}")

    def bad(key, why):
        raise SizerError(f"{path}: [sizer_bias] {key} = {kw[key]!r} {why}")
    for key in ("n", "rp_units", "r2_units", "pst_units", "pair_units"):
        if isinstance(kw[key], bool) or not isinstance(kw[key], int) or kw[key] < 1:
            bad(key, "is not a whole number of at least 1")
    for key in ("rp_l", "r2_l", "i_unit", "tail_share"):
        x = kw[key]
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            bad(key, "is not a number")
        kw[key] = float(x)
    for key in ("rp_l", "r2_l", "i_unit"):
        if kw[key] <= 0:
            bad(key, "is not positive")
    if not (0 <= kw["tail_share"] <= 1 and abs(kw["tail_share"] * FINE - round(kw["tail_share"] * FINE)) < 1e-9):
        bad("tail_share", f"is not a multiple of 1/{FINE} within 0-1")
    f = kw["fine"]
    if (not isinstance(f, list) or len(f) != 2
            or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) and x > 0 for x in f)):
        bad("fine", "is not two positive numbers (W, L um)")
    kw["fine"] = tuple(float(x) for x in f)
    return Bias(**kw)
