# ---------------------------------------------------------------------------
# test_core_poles.py   the follower loop's hand gain against nodal analysis
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from douprim.studies import core_poles as cp

F = np.logspace(1, 10, 181)
HELD = "held"                    # every net the nodal solution holds at 0 V
ROUTE, C1_EXTRA, C2_EXTRA = 7e-15, 300e-15, 40e-15

# path, member, d, g, s, small-signal values
UNITS = [
    ("xa.f0", "M3", "n1", "vc", "n2", dict(gm=6e-6, gmbs=1e-6, gds=0.05e-6, cdd=1e-15, cgdo=0.5e-15, capbd=2e-15,
                                           css=30e-15, cgso=1.5e-15, capbs=4e-15)),
    ("xa.f1", "M3", "n1", "vc", "n2", dict(gm=6e-6, gmbs=1e-6, gds=0.05e-6, cdd=1e-15, cgdo=0.5e-15, capbd=2e-15,
                                           css=30e-15, cgso=1.5e-15, capbs=4e-15)),
    ("xa.p0", "M5", "n2", "n1", "vdd", dict(gm=20e-6, gds=0.05e-6, cgg=100e-15, cgso=3e-15, cgdo=2e-15, cdd=20e-15,
                                            capbd=6e-15)),
    ("xb.load", "NB", "n1", "bb", "vdd", dict(gm=3e-6, gds=0.01e-6, cdd=5e-15, capbd=1e-15)),
    ("xb.sink", "NS", "n2", "bs", "vss", dict(gm=8e-6, gds=0.03e-6, cdd=9e-15, capbd=2e-15)),
    ("xa.m1", "M1", "in", "vdd", "n2", dict(gm=2e-6, gmbs=0.4e-6, gds=1.5e-6, cdd=3e-15, css=2e-15, capbd=1e-15)),
    ("xa.m7", "M7", "d", "in", "ta", dict(gm=30e-6, cgg=400e-15, cgso=10e-15, cgdo=10e-15)),
    ("xa.m2_0", "M2", "out", "vdd", "m2x", dict(gm=5e-6, gmbs=1e-6, gds=0.02e-6, cdd=1e-15, css=1e-15)),
    ("xa.m2_1", "M2", "m2x", "vdd", "n2", dict(gm=5e-6, gmbs=1e-6, gds=0.04e-6, cdd=1e-15, css=2e-15, capbs=1e-15)),
]


def _set(branch):
    """units and vals of a loop with branch M1 or M2 (the other left out)."""
    units, vals = [], {}
    for path, member, d, g, s, v in UNITS:
        if member in ("M1", "M2") and member != branch:
            continue
        units.append({"path": path, "label": path, "member": member, "d": d, "g": g, "s": s, "b": HELD})
        vals.update({f"@{path}[{q}]".lower(): v.get(q, 0.0) for q in cp.PARAMS})
    return units, vals


def _loop(branch, miller=None):
    units, vals = _set(branch)
    return cp.follower_loop(vals, units, F, "M3", "M5", {"n1"}, "n2", branch,
                            node_in="in" if branch == "M1" else None, route=ROUTE, miller=miller,
                            c1_extra=C1_EXTRA, c2_extra=C2_EXTRA)


# -- an independent solution ----------------------------------------------------------------------
CAP = {"g": ("cgg", "cgso", "cgdo"), "d": ("cdd", "cgdo", "capbd"), "s": ("css", "cgso", "capbs")}


def _nodal(branch, miller=None):
    """T = -v(n1)/vg at each frequency of F: every unit a gm, gmbs, gds stamp, the PMOS (M5) gates driven
    by vg = 1 V, each unit terminal's capacitance to ground on n1, n2 and in (the hand model's nodes,
    the PMOS gates' on n1), Cc from n1 to n2 through Rz (an inner node when Rz > 0)."""
    _units, _vals = _set(branch)
    nodes = ["n1", "n2", "in" if branch == "M1" else "m2x"]
    if miller is not None and miller[1] > 0:
        nodes.append("mz")
    at = {n: k for k, n in enumerate(nodes)}
    out = []
    for f in F:
        s = 2j * math.pi * f
        y = np.zeros((len(nodes), len(nodes)), dtype=complex)
        rhs = np.zeros(len(nodes), dtype=complex)

        def stamp(row, node, coef, vg=False):
            if vg:
                rhs[at[row]] -= coef          # the injected gate voltage, 1 V
            elif node in at:
                y[at[row], at[node]] += coef

        def admittance(a, b, x):
            for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                if p in at and q in at:
                    y[at[p], at[q]] += sign * x

        for path, member, d, g, src, v in UNITS:
            if member in ("M1", "M2") and member != branch:
                continue
            gm, gmbs, gds = v.get("gm", 0.0), v.get("gmbs", 0.0), v.get("gds", 0.0)
            # i from d to s = gm (vg - vs) + gmbs (vb - vs) + gds (vd - vs); it leaves d and enters s
            for row, sign in ((d, 1), (src, -1)):
                if row not in at:
                    continue
                stamp(row, g, sign * gm, vg=member == "M5")
                stamp(row, d, sign * gds)
                stamp(row, src, -sign * (gm + gmbs + gds))
            for t, net in (("d", d), ("g", g), ("s", src)):
                if net in ("n1", "n2", "in"):
                    admittance(net, HELD, s * sum(v.get(q, 0.0) for q in CAP[t]))
        admittance("n1", HELD, s * (ROUTE + C1_EXTRA))
        admittance("n2", HELD, s * (ROUTE + C2_EXTRA))
        if miller is not None:
            cc, rz = miller
            if rz > 0:
                admittance("n1", "mz", 1 / rz)
                admittance("mz", "n2", s * cc)
            else:
                admittance("n1", "n2", s * cc)
        out.append(-np.linalg.solve(y, rhs)[at["n1"]])
    return np.array(out)


# -- hand values of UNITS ---------------------------------------------------------------------------
A_F = 2 * (6e-6 + 1e-6 + 0.05e-6)
GDS_F = 2 * 0.05e-6
GM_P = 20e-6
G1 = GDS_F + 0.01e-6                                                 # the followers' and the load's drains
G2 = 0.05e-6 + 0.03e-6                                               # the PMOS's and the sink's drains
C1 = 2 * (1e-15 + 0.5e-15 + 2e-15) + (100e-15 + 3e-15 + 2e-15) + (5e-15 + 1e-15) + ROUTE + C1_EXTRA
C2_CORE = 2 * (30e-15 + 1.5e-15 + 4e-15) + (20e-15 + 2e-15 + 6e-15) + (9e-15 + 2e-15) + ROUTE + C2_EXTRA
C2 = {"M1": C2_CORE + 2e-15, "M2": C2_CORE + 2e-15 + 1e-15}
A1, GDS1 = 2e-6 + 0.4e-6 + 1.5e-6, 1.5e-6
C_IN = 3e-15 + 1e-15 + (400e-15 + 10e-15 + 10e-15)
A_TOP, A_BOT, GDS_BOT = 5e-6 + 1e-6 + 0.02e-6, 5e-6 + 1e-6 + 0.04e-6, 0.04e-6
G_X = {"M1": A1, "M2": A_BOT * A_TOP / (A_TOP + GDS_BOT)}          # the branch's conductance (its chain solved)


def _y_x(branch, s):
    return A1 * s * C_IN / (GDS1 + s * C_IN) if branch == "M1" else G_X["M2"]


def _rel(a, b):
    return float(np.max(np.abs(a - b) / np.abs(b)))


# -- the loop gain ------------------------------------------------------------------------------------
@pytest.mark.parametrize("branch", ["M1", "M2"])
def test_the_hand_values_of_the_loop_are_the_units_sums(branch):
    r = _loop(branch)
    assert r["a_f"] == pytest.approx(A_F, rel=1e-12) and r["gm_p"] == pytest.approx(GM_P, rel=1e-12)
    assert r["g1"] == pytest.approx(G1, rel=1e-12) and r["g2"] == pytest.approx(G2, rel=1e-12)
    assert r["c1"] == pytest.approx(C1, rel=1e-12) and r["c2"] == pytest.approx(C2[branch], rel=1e-12)


@pytest.mark.parametrize("branch", ["M1", "M2"])
@pytest.mark.parametrize("miller", [(1e-12, 0.0), (1e-12, 30e3), (0.2e-12, 400e3)])
def test_the_loop_with_a_miller_branch_is_the_nodal_solution(branch, miller):
    r = _loop(branch, miller)
    assert _rel(r["t"], _nodal(branch, miller)) < 1e-9


@pytest.mark.parametrize("branch", ["M1", "M2"])
def test_the_loop_without_a_miller_branch_is_the_old_formula_and_the_nodal_solution(branch):
    r = _loop(branch)
    s = 2j * math.pi * F
    old = A_F * GM_P / ((G1 + s * C1) * (s * C2[branch] + G2 + A_F + _y_x(branch, s)) - A_F * GDS_F)
    assert _rel(r["t"], old) < 1e-9
    assert _rel(r["t"], _nodal(branch)) < 1e-9
    assert not {"p_gate_hz", "p_src_hz", "gbw_hz"} & set(r)


@pytest.mark.parametrize("branch", ["M1", "M2"])
def test_the_miller_poles_and_gbw_are_their_closed_forms(branch):
    cc = 1e-12
    r = _loop(branch, (cc, 30e3))
    c2 = C2[branch]
    assert r["p_gate_hz"] == pytest.approx(G1 / (2 * math.pi * (C1 + cc * (1 + GM_P / (G2 + A_F + G_X[branch])))),
                                           rel=1e-12)
    assert r["p_src_hz"] == pytest.approx(GM_P * cc / (2 * math.pi * (C1 * c2 + cc * (C1 + c2))), rel=1e-12)
    assert r["gbw_hz"] == pytest.approx(A_F / (2 * math.pi * cc), rel=1e-12)


@pytest.mark.parametrize("miller", [(0.0, 0.0), (-1e-12, 0.0), (1e-12, -1.0), (1e-12, -1e-9),
                                    (float("nan"), 0.0), (1e-12, float("nan"))])
def test_a_miller_branch_with_cc_not_positive_or_rz_negative_fails(miller):
    with pytest.raises(cp.PoleError, match="Miller branch needs Cc > 0 and Rz >= 0"):
        _loop("M2", miller)


def test_a_miller_branch_just_inside_its_limits_passes():
    r = _loop("M2", (1e-18, 0.0))
    assert _rel(r["t"], _nodal("M2", (1e-18, 0.0))) < 1e-9
