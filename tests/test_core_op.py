"""Design-review R1 on the schematic: the core's operating point holds every transistor in
its intended region (ngspice's vdsat) at tt and both temperature ends of the issue, and the
integration slope agrees with K_core by hand (a factor of 2 or a swapped sense would fail)."""
import pytest

from douprim import cells, corebench


@pytest.fixture(scope="module")
def cell():
    return cells.load()


@pytest.mark.parametrize("corner", corebench.REQUIRED)
def test_every_transistor_in_its_intended_region(cell, corner):
    res = corebench.run_corner(corner, cell=cell)
    bad = {k: round(v * 1e3) for k, v in res["margins"].items() if v <= 0}
    assert not bad, f"{corner}: out of region (mV): {bad}"
    assert res["iout_ua"] == pytest.approx(cell.sizes["i0_ua"], rel=1e-3)
    assert len(res["margins"]) == sum(i.primitive.units for i in cell.instances
                                      if getattr(i.primitive, "kind", "") in ("nfet", "pfet"))


def test_integration_slope_against_k_core_by_hand(cell):
    res = corebench.run_corner("tt", tran=True, cell=cell)
    hand = corebench.hand_k(cell, res)
    k_up = res["slope_up"] / 1e-6          # output rises under +1 uA: positive integration
    k_dn = -res["slope_dn"] / 1e-6         # and falls under -1 uA
    assert k_up > 0 and k_dn > 0
    assert 0.8 < k_up / hand["k"] < 1.25
    assert 0.8 < k_dn / hand["k"] < 1.25


def test_a_false_operating_point_fails(cell, monkeypatch):
    """ngspice can settle on a non-physical solution of the ideal bench (a current source into a
    node that nothing else holds); the bench must refuse it, not judge its margins."""
    from douprim import spice
    real = spice.run

    def false_point(deck, folder, want=(), timeout=600):
        vals = real(deck, folder, want, timeout)
        vals["v(ib1b)"] = 99726.58            # as seen once at ff_cold_rchigh with poor nodesets
        return vals
    monkeypatch.setattr(spice, "run", false_point)
    with pytest.raises(spice.SimError, match="not physical"):
        corebench.run_corner("tt", cell=cell)
