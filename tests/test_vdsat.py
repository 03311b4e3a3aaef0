"""The region check by ngspice's vdsat: signs, limits, the worst pick, bad input."""
import pytest

from douprim.measure import vdsat
from douprim.measure.vdsat import SAT, TRIODE, RegionError, Unit

SAT_U = Unit("m.xdut.xm2_0.msky130_fd_pr__nfet_01v8", "M2_0", SAT)
TRI_U = Unit("m.xdut.xm1_0.msky130_fd_pr__nfet_01v8", "M1_0", TRIODE)
P_U = Unit("m.xdut.xm7_0.msky130_fd_pr__pfet_01v8", "M7_0", SAT)


def vals(unit, vds, vdsat_):
    return {f"@{unit.path}[vds]": vds, f"@{unit.path}[vdsat]": vdsat_}


def test_saturation_margin_just_past_the_limit():
    assert vdsat.margins(vals(SAT_U, 0.301, 0.300), [SAT_U])["M2_0"] == pytest.approx(0.001)
    assert vdsat.margins(vals(SAT_U, 0.299, 0.300), [SAT_U])["M2_0"] == pytest.approx(-0.001)


def test_triode_margin_just_past_the_limit():
    assert vdsat.margins(vals(TRI_U, 0.299, 0.300), [TRI_U])["M1_0"] == pytest.approx(0.001)
    assert vdsat.margins(vals(TRI_U, -0.301, 0.300), [TRI_U])["M1_0"] == pytest.approx(-0.001)


def test_pmos_signs_are_magnitudes():
    assert vdsat.margins(vals(P_U, -0.5, -0.2), [P_U])["M7_0"] == pytest.approx(0.3)
    assert vdsat.margins(vals(P_U, 0.5, 0.2), [P_U])["M7_0"] == pytest.approx(0.3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_least_in_either_order(order):
    m = dict(zip(order, [0.2, 0.1] if order == ("a", "b") else [0.1, 0.2]))
    assert vdsat.worst(m) == ("b", 0.1)


def test_worst_of_two_units_both_orders():
    v = vals(SAT_U, 0.5, 0.2) | vals(P_U, 0.5, 0.45)
    assert vdsat.worst(vdsat.margins(v, [SAT_U, P_U]))[0] == "M7_0"
    assert vdsat.worst(vdsat.margins(v, [P_U, SAT_U]))[0] == "M7_0"


def test_missing_or_garbled_values_fail():
    with pytest.raises(RegionError, match="no value"):
        vdsat.margins({f"@{SAT_U.path}[vds]": 0.5}, [SAT_U])
    with pytest.raises(RegionError, match="not a number"):
        vdsat.margins(vals(SAT_U, "0.5V", 0.2), [SAT_U])
    with pytest.raises(RegionError, match="not finite"):
        vdsat.margins(vals(SAT_U, float("nan"), 0.2), [SAT_U])
    with pytest.raises(RegionError, match="no transistor"):
        vdsat.margins({}, [])
    with pytest.raises(RegionError, match="no margin"):
        vdsat.worst({})
    with pytest.raises(RegionError, match="unknown intended region"):
        vdsat.margins(vals(SAT_U, 0.5, 0.2), [Unit(SAT_U.path, "X", "cutoff")])


def test_units_of_the_core_carry_the_intended_regions():
    from douprim import cells
    cell = cells.load()
    us = {u.label: u for u in vdsat.units(cell)}
    dev = {i.names[0]: i.primitive for i in cell.instances}
    n1, n2 = dev["M1"].multiplier, dev["M2"].multiplier
    assert all(us[f"M1_{i}"].intent == TRIODE for i in range(n1))
    assert us["M2_0"].intent == SAT                      # drain end of the series stack
    assert all(us[f"M2_{i}"].intent == TRIODE for i in range(1, n2))
    assert us["M7_1"].path == "m.xdut.xm7_1.msky130_fd_pr__pfet_01v8"
    assert len(us) == sum(i.primitive.units for i in cell.instances
                          if getattr(i.primitive, "kind", "") in ("nfet", "pfet"))
