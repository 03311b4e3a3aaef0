# ---------------------------------------------------------------------------
# core_search.py  the core's search over its choices
# ---------------------------------------------------------------------------
"""The core's search: a design built from a few choices (Choice, build), the candidate choices,
the search over them, the pair forms compared, and the [sizer] table of the design file."""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from douprim.sizer.data import DESIGN, SizerError, read_compensation, read_table, window
from douprim.sizer.devices import Mos, avt, gm, row, tail_law, vdsat
from douprim.sizer.writers import table_toml
from douprim.sizer.core import (A_RES, BW_POLE_MIN_HZ, Design, FLAT_SPREAD, LOAD_SI, OFFSET_TARGET_NA, RES_KIND, RES_L,
                                RES_W, TAIL_REF_A, TONES_PEAK_A, Verdict, c_mim, centre_scale, fu_spread,
                                gms1, judge, load_pole, r_degen, r_unit, wiring_vc)


# -- building a design from a few choices -------------------------------------------------------------
UNIT_M12 = (0.5, 8.0)          # the one nfet unit of M1 and M2 (W, L um)
PAIR_UNIT_W = 8.0              # um, one unit of the pair; units a side are even (ABBA)
PAIR_MAX_UNITS = 32            # a side: the pair is drawn as ABBA rows (about 9 um a unit)
PAIR_MAX_AREA = 512.0          # um2 a side (design review D7 met the core's targets with 448 um2; the follower
                               # loops with this gate on isnk1 are judged by the core AC study's loop break)

LOAD_UNIT_W_MAX = 16.0         # um, the widest load unit drawn (see design_toml)
LOAD_W = (1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 16.0)   # um, one load unit
LOAD_LS = (2.0, 4.0, 8.0, 16.0, 20.0)                # um, grid lengths of the fit: the bandwidth condition
                                                     # (design review D1) wants the load short
LOAD_UNITS = (1, 2)            # units a side
TAIL_SIZES = ((1.0, 16.0), (2.0, 16.0), (4.0, 16.0), (8.0, 16.0), (2.0, 8.0), (4.0, 8.0), (4.0, 4.0),
              (8.0, 4.0), (16.0, 4.0))   # (W, L) of one tail-mirror unit
MIM_COUNTS = (4, 9, 16, 25, 36, 49, 64)
FOLLOWER_W = (8.0, 16.0)       # um at L = 1: with 32/1 the flipped follower at M1's source rang
                               # in the tran bench (a loop the closed forms do not model; report)
PAIR_SI_AREA = 128.0           # um2 a side for the strong-inversion candidate (the chosen pair's order)
MIM_SIDE_MAX = 25.0


@dataclass(frozen=True)
class Choice:
    m_sub: int
    i0: float
    itail: float
    degen: float               # the pair's D = 1 + gm R / 2 at tt (1: no resistor)
    a: int                     # M1 units in parallel
    b: int                     # M2 units in series
    pair_l: float
    isnk: float = 3.25e-6
    ib1: float = 0.5e-6
    fol_w: float = 8.0             # um, M3/M4 at L = 1 um
    shunt_units: int = 2           # M5/M6: units of 16/0.5 um a side
    tail_veb: float = 0.0
    pair_if: float | None = None   # force the pair's inversion (a strong-inversion candidate)
    tail_form: str = "split"
    c_scale: float = 1.0           # the MiM (with its wiring) over the core search's centred value: set by the
                                   # bias stage, which centres f_u at the bias cell's laws and the simulated K
    comp_cc: tuple | None = None   # the follower loops' compensation (data/follower_comp.toml): Miller MiM (w, l)
    comp_rz: tuple | None = None   # its nulling xhigh_po (units, l)
    comp_cs: tuple | None = None   # MiM from each gate node to vdd (w, l[, units])
    comp_cb: tuple | None = None   # MiM across the degeneration, ta to tb (w, l)


def tail_units(itail: float) -> int:
    """Units of M12 (and of M13): each carries TAIL_REF_A, as the reference M11 does."""
    k = itail / 2 / TAIL_REF_A
    if abs(k - round(k)) > 1e-6 or round(k) < 1:
        raise SizerError(f"a tail of {itail * 1e6:g} uA is not a whole number of {2 * TAIL_REF_A * 1e6:g} uA pairs of units")
    return round(k)


RES_L_MAX = 25.0               # um, the longest unit of the degeneration's string
RES_UNITS_MAX = 4              # units a side


def degen_string(data, r_half: float) -> tuple[int, float]:
    """(units, l): the fewest units of at most RES_L_MAX um (of RES_KIND, RES_W) whose string a side makes
    r_half at tt with the card's TC, l rounded to 0.01 um; SizerError if RES_UNITS_MAX units are too few
    or one unit would be shorter than the resistor primitive allows."""
    from douprim.primitives.resistor import ResistorString
    for units in range(1, RES_UNITS_MAX + 1):
        if units * r_unit(data, "tt", RES_KIND, RES_W, RES_L_MAX) >= r_half:
            head = r_unit(data, "tt", RES_KIND, RES_W, 0.0)
            per_um = r_unit(data, "tt", RES_KIND, RES_W, 1.0) - head
            l = round((r_half / units - head) / per_um, 2)
            if l < ResistorString.LMIN:
                raise SizerError(f"a degeneration of {r_half / 1e3:.2f} kOhm a side needs units shorter than "
                                 f"{ResistorString.LMIN} um")
            return units, l
    raise SizerError(f"a degeneration of {r_half / 1e3:.1f} kOhm a side needs more than {RES_UNITS_MAX} units")


def load_candidates(data, d: Design) -> list[Mos]:
    """Every load (units a side of LOAD_W x LOAD_LS) whose pole meets BW_POLE_MIN_HZ at every corner with
    d's pair and tail (douprim.sizer.core.load_pole); when none does, the one with the highest least pole.
    Kept on the data object (the search asks the same pair, tail and share many times)."""
    cache = data.__dict__.setdefault("_load_candidates", {})
    key = (d.pair, d.itail, d.tail_veb, BW_POLE_MIN_HZ, LOAD_W, LOAD_LS, LOAD_UNITS)
    if key not in cache:
        cache[key] = _load_candidates(data, d)
    return cache[key]


def _load_candidates(data, d: Design) -> list[Mos]:
    best, out = None, []
    for units in LOAD_UNITS:
        for lw in LOAD_W:
            for ll in LOAD_LS:
                load = Mos("nfet", lw, ll, units=units)
                dd = replace(d, load=load)
                least = min(load_pole(data, c, dd, {"itail": d.itail * tail_law(data, c, True, d.tail_veb)})["pole_hz"]
                            for c in data.corners)
                if least >= BW_POLE_MIN_HZ:
                    out.append(load)
                if best is None or least > best[0]:
                    best = (least, load)
    return out or [best[1]]


def headroom_tail(data, itail: float, veb_share: float) -> "Mos":
    """The tail-mirror unit (of TAIL_SIZES) whose greatest VDSsat over the corners, at half the
    tail at its law (with and without the card's TC), is least; ties: the smaller area, then the
    first. The core study found the tail sources the stack's limit at the cold corners (design
    review C1, C8), which a 1/16 unit in strong inversion made worse."""
    best = None
    for tw, tl in TAIL_SIZES:
        tail = Mos("pfet", tw, tl, units=tail_units(itail))
        worst = max(vdsat(data, c, tail, itail * tail_law(data, c, tc, veb_share) / 2)
                    for c in data.corners for tc in (True, False))
        key = (round(worst, 6), tail.area)
        if best is None or key < best[0]:
            best = (key, tail)
    if best is None:
        raise SizerError("no tail-mirror unit to choose from")
    return best[1]


def sink_current(ib1: float) -> float:
    """The sinks carry ib1 plus the input's peak (both tones, 2 uA) at the low end of the flat
    spread, with 10% to spare, rounded up to 0.25 uA (eq. 19's folded form: M6 must conduct)."""
    need = ib1 + TONES_PEAK_A / FLAT_SPREAD[0] * 1.1
    return math.ceil(need / 0.25e-6 - 1e-9) * 0.25e-6


def _mim_for(data, c_total: float) -> tuple[float, int]:
    """(side, units): the fewest square units no larger than MIM_SIDE_MAX that make c_total at tt."""
    k = data.kit["tt"]
    for units in MIM_COUNTS:
        cu = c_total / units
        a, p = k.c_mim_area_f_per_um2, 4 * k.c_mim_perim_f_per_um
        side = (-p + math.sqrt(p * p + 4 * a * cu)) / (2 * a)
        if side <= MIM_SIDE_MAX:
            return max(round(side, 2), 2.0), units
    raise SizerError(f"C = {c_total * 1e12:.2f} pF needs more than {MIM_COUNTS[-1]} units of {MIM_SIDE_MAX} um")


def build(data, ch: Choice) -> Design:
    """A whole design from a choice: the pair's area, the load and tail sizes from the offset
    budget; R from D; C centred in the window with the card's TC."""
    lo, hi = window(data.spec)
    m1 = Mos("nfet", *UNIT_M12, units=ch.a)
    m2 = Mos("nfet", *UNIT_M12, units=ch.b, series=True)
    d = Design(m_sub=ch.m_sub, i0=ch.i0, ib1=ch.ib1, isnk=ch.isnk, itail=ch.itail, m1=m1, m2=m2,
               fol=Mos("nfet", ch.fol_w, 1.0), shunt=Mos("pfet", 16.0, 0.5, units=ch.shunt_units),
               pair=Mos("pfet", PAIR_UNIT_W, ch.pair_l, units=4),
               tail=Mos("pfet", *TAIL_SIZES[0], units=tail_units(ch.itail)),
               load=Mos("nfet", 2.0, 4.0), res_units=0, res_l=RES_L, mim_side=10.0, mim_units=16,
               tail_veb=ch.tail_veb, tail_form=ch.tail_form, cc=ch.comp_cc, rz=ch.comp_rz, cs=ch.comp_cs,
               cb=ch.comp_cb)
    if ch.pair_if is not None:       # a strong-inversion pair: W/L from the inversion level at tt,
        # L (a grid length, or the longest bin) for an area near PAIR_SI_AREA
        isq = row(data, "tt", Mos("pfet", 5.0, 1.0)).is_sq_a
        w_over_l = ch.itail / 2 / (isq * ch.pair_if)
        l_want = math.sqrt(PAIR_SI_AREA / w_over_l)
        l = min((1.0, 2.0, 4.0, 8.0, 16.0, 20.0), key=lambda x: abs(math.log(x / l_want)))
        w = max(0.42, round(w_over_l * l, 2))
        d = replace(d, pair=Mos("pfet", w, l, units=2))
    g1 = gms1(data, "tt", d, d.i0)
    sigma_max = OFFSET_TARGET_NA * 1e-9 / 3 * math.sqrt(2) / g1      # Vos sigma of one core
    best = None
    for _ in range(5):        # the pair's gm (hence R, the load's share and its pole) depends on its size:
        it = d.itail          # until the pair, load and tail stay as they were (at most 5 passes)
        was = (d.pair, d.load, d.tail, d.res_units, d.res_l)
        g7 = gm(data, "tt", d.pair, it / 2)
        units, res_l = 0, RES_L
        if ch.degen > 1.0:
            nb7 = row(data, "tt", d.pair).n_vsb
            units, res_l = degen_string(data, (ch.degen - 1) / (nb7 * g7))
        d = replace(d, res_units=units, res_l=res_l)
        r = r_degen(data, "tt", d)
        gmd = g7 / (1 + row(data, "tt", d.pair).n_vsb * g7 * r / 2)
        if ch.pair_if is not None:
            break
        best = None
        roomy = headroom_tail(data, ch.itail, ch.tail_veb)
        for load in load_candidates(data, d):
            t_load = LOAD_SI * math.sqrt(2) * avt(data, load) / math.sqrt(load.area * 1e-12) * gm(data, "tt", load, it / 2) / gmd
            # a common tail's sources carry no offset term (both on one node): take the unit that
            # leaves them the most headroom; a split tail's units trade their mismatch against area
            for tw, tl in ([(roomy.unit_w, roomy.unit_l)] if ch.tail_form == "common" else TAIL_SIZES):
                tail = Mos("pfet", tw, tl, units=tail_units(ch.itail))
                if ch.tail_form == "split":
                    t_tail = r / 2 * math.sqrt(2) * gm(data, "tt", tail, it / 2) * avt(data, tail) / math.sqrt(tail.area * 1e-12)
                else:
                    t_tail = (it / 2 * r / 2 * math.sqrt(2) * A_RES[RES_KIND] / math.sqrt(RES_W * units * res_l)
                              if units else 0.0)
                rest = sigma_max ** 2 - t_load ** 2 - t_tail ** 2
                largest = min(PAIR_MAX_UNITS, 2 * int(PAIR_MAX_AREA / (PAIR_UNIT_W * ch.pair_l) / 2))
                if rest > 0:
                    area7 = 2 * avt(data, d.pair) ** 2 / rest * 1e12
                    mult = max(2, 2 * math.ceil(area7 / (PAIR_UNIT_W * ch.pair_l) / 2 - 1e-9))
                    mult = min(mult, largest)
                else:           # the load and tail alone are over the budget: the largest pair
                    mult = largest
                total = 2 * mult * PAIR_UNIT_W * ch.pair_l + 2 * load.area + 4 * tail.area
                # a pair held at its largest size may leave the budget unmet: then the least
                # offset wins, not the least area (the core study's offset runs, load first)
                t_pair = math.sqrt(2) * avt(data, d.pair) / math.sqrt(mult * PAIR_UNIT_W * ch.pair_l * 1e-12)
                over = math.sqrt(t_pair ** 2 + t_load ** 2 + t_tail ** 2) > sigma_max
                key = (over, math.sqrt(t_pair ** 2 + t_load ** 2 + t_tail ** 2) if over else total)
                if best is None or key < best[0]:
                    best = (key, load, tail, mult)
        if best is None:
            raise SizerError("no load or tail to choose from")
        _, load, tail, mult = best
        d = replace(d, load=load, tail=tail, pair=Mos("pfet", PAIR_UNIT_W, ch.pair_l, units=max(2, mult)))
        if (d.pair, d.load, d.tail, d.res_units, d.res_l) == was:
            break
    # centre the spread: C (the MiM and its wiring, which grows with the MiM's area) such that the corners'
    # geometric middle is the window's
    def total(dd):
        return c_mim(data, "tt", dd) + wiring_vc(data, dd)

    for _ in range(4):
        scale = centre_scale(fu_spread(data, d, tc=True), lo, hi)
        side, units = _mim_for(data, total(d) / scale * c_mim(data, "tt", d) / total(d))
        d = replace(d, mim_side=side, mim_units=units)
    if ch.c_scale != 1.0:       # the bias stage's centring (bias_stage)
        if not (math.isfinite(ch.c_scale) and 0.5 <= ch.c_scale <= 2.0):
            raise SizerError(f"c_scale {ch.c_scale!r} is not within 0.5-2")
        side, units = _mim_for(data, total(d) * ch.c_scale * c_mim(data, "tt", d) / total(d))
        d = replace(d, mim_side=side, mim_units=units)
    return d


# -- the search -------------------------------------------------------------------------------------
def shortfall(v: Verdict) -> float:
    """The sum of the normalised slacks below zero (0 for a design that meets everything)."""
    return sum(min(0.0, x) for x in v.slack.values())


def better(v: Verdict, best: Verdict | None) -> bool:
    """A design that meets every condition beats one that does not; among those that do, less
    silicon area, then less current. Among those that do not, one whose f_u spread fits the
    window (row fu, with the card's TC: what every bench will simulate once the TC is restored)
    beats one whose spread does not; then the smaller summed shortfall, then less area."""
    if best is None:
        return True
    if v.ok != best.ok:
        return v.ok
    if v.ok:
        return (v.area_silicon, v.current) < (best.area_silicon, best.current)
    fit_v, fit_b = v.slack.get("spread", -1) >= 0, best.slack.get("spread", -1) >= 0
    if fit_v != fit_b:
        return fit_v
    return (-shortfall(v), v.area_silicon) < (-shortfall(best), best.area_silicon)


def _first_pass(args):
    """Worker: build and judge (without the stack) one slice of the choices."""
    data, chunk = args
    out = []
    for k, ch in chunk:
        try:
            v = judge(data, build(data, ch), with_stack=False)
        except SizerError:
            continue
        out.append((k, -shortfall(v), v.area_silicon, v.slack["spread"] >= 0))
    return out


SHORTLIST = 400        # designs whose stack is judged after the first pass


def search(data, cands, jobs: int = 4) -> tuple[Verdict, Choice, tuple]:
    """The best design over the candidate choices (see better()). The first pass judges every
    choice but the stack (the costliest condition) in `jobs` processes; the stack is then judged
    for the SHORTLIST designs of least shortfall (ties: area), in order, so the result does not
    depend on the number of processes. Returns (verdict, its choice, (feasible, tried))."""
    cands = list(cands)
    idx = list(enumerate(cands))
    chunks = [(data, idx[i::jobs]) for i in range(jobs)]
    if jobs > 1:
        from concurrent.futures import ProcessPoolExecutor
        with ProcessPoolExecutor(jobs) as pool:
            first = [r for part in pool.map(_first_pass, chunks) for r in part]
    else:
        first = _first_pass((data, idx))
    if not first:
        raise SizerError("no choice could be built")
    first.sort(key=lambda r: (not r[3], r[1], r[2], r[0]))
    best, won, feasible = None, None, 0
    for k, *_ in first[:SHORTLIST]:
        v = judge(data, build(data, cands[k]), with_stack=True)
        feasible += v.ok
        if better(v, best):
            best, won = v, cands[k]
    return best, won, (feasible, len(cands))


TAILS_A = (1.0e-6, 2.0e-6, 3.0e-6, 4.0e-6)   # the pair's whole tail at tt (design review D7's point: 4 uA)
DEGENS = (1.5, 2.0, 2.5)                      # D at tt (D7: 1.8; today's 2.4 is the top)
VEB_SHARES = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)   # the tail's VEB/R share (design review D3: near 0.8 or more
                                              # fits the window at D 2.4 with xhigh_po degeneration)


def choices(comp: dict | None = None) -> list[Choice]:
    """The sizer's search: subtractor ratio, output current, tail, degeneration, M1 and M2 unit
    counts, the pair's length, the followers' width, the shunts, the tail's VEB/R share and form
    (the rest follows in build()); the followers' and sinks' currents and the loops' compensation are
    the follower compensation study's (comp, default data/follower_comp.toml)."""
    comp = read_compensation() if comp is None else comp
    ib1, isnk = comp["ib1"], comp["isnk"]
    if isnk < sink_current(ib1) - 1e-12:
        raise SizerError(f"sinks of {isnk * 1e6:g} uA are under the {sink_current(ib1) * 1e6:g} uA that ib1 "
                         f"{ib1 * 1e6:g} uA and the input's peak need")
    shunts = (comp["shunt_units"],) if comp["shunt_units"] else (4, 8)
    parts = {"comp_cc": comp["cc"], "comp_rz": comp["rz"], "comp_cs": comp["cs"], "comp_cb": comp["cb"]}
    out = []
    for m_sub, i0 in ((1, 1.0e-6), (2, 1.0e-6), (2, 1.25e-6), (2, 1.5e-6)):
        for itail in TAILS_A:
            for degen in DEGENS:
                for b in range(2, 7):
                    for a in range(1, 7):
                        for pl in (1.0, 2.0, 4.0):
                            for fw in FOLLOWER_W:
                                for su in shunts:
                                    for veb in VEB_SHARES:
                                        for form in ("split", "common"):
                                            out.append(Choice(m_sub, i0, itail, degen, a, b, pl, isnk=isnk,
                                                              ib1=ib1, fol_w=fw, shunt_units=su, tail_veb=veb,
                                                              tail_form=form, **parts))
    return out


# -- pair forms compared (architecture 2.3, review R2 and R3) ------------------------------------------
def forms(data, won: Choice) -> list[tuple[str, Verdict]]:
    """The pair forms of architecture 2.3 on the winner's other choices: a weak-inversion pair on
    the PTAT tail; the same with the VEB/R share that best flattens f_u; a strong-inversion pair
    (i_f 30 at tt) on the PTAT tail; the degenerated pair, split and common tail."""
    out = []

    def one(name, ch):
        try:
            out.append((name, judge(data, build(data, ch))))
        except SizerError as exc:
            out.append((name, None))
            print(f"douprim.sizer: form {name!r} could not be built: {exc}", file=sys.stderr)
    base = replace(won, degen=1.0, tail_veb=0.0, tail_form="split")
    one("weak-inversion pair, PTAT tail", base)
    best_s, best_r = 0.0, math.inf
    for k in range(11):
        s = k / 10
        try:
            ratio = judge(data, build(data, replace(base, tail_veb=s)), with_stack=False).spread_tc
        except SizerError:
            continue
        if ratio < best_r:
            best_s, best_r = s, ratio
    one(f"weak-inversion pair, tail {1 - best_s:.1f} PTAT + {best_s:.1f} VEB/R", replace(base, tail_veb=best_s))
    one("strong-inversion pair (i_f 30), PTAT tail", replace(base, pair_if=30.0))
    for form in ("split", "common"):
        one(f"degenerated pair (D {won.degen:g}), {form} tail", replace(won, tail_form=form))
    return out


# -- the design file's [sizer] table --------------------------------------------------------------
def choice_toml(ch: Choice) -> str:
    """The [sizer] table: the choice the design was built from (tests rebuild the file from it)."""
    return table_toml("sizer", "the sizer's choice (douprim.sizer.Choice); build() makes the [core] above from it", ch)


def read_choice(path: Path = DESIGN) -> Choice:
    """The Choice a design file was built from (its [sizer] table)."""
    t = read_table(path, "sizer", Choice)
    return Choice(**{k: (None if x is False else tuple(x) if isinstance(x, list) else x) for k, x in t.items()})
