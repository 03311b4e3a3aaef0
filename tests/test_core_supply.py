# ---------------------------------------------------------------------------
# test_core_supply.py   the supply crossings' names and region margins
# ---------------------------------------------------------------------------
import pytest

from douprim import spice
from douprim.studies import core_ac as ca
from douprim.studies import core_on_bias as cob
from douprim.studies import core_supply as cs


# -- the crossings ----------------------------------------------------------------------------------
def test_the_crossings_are_each_corner_at_each_supply_by_name():
    assert cs.crossings() == ["ff_hot_rclow@1.62", "ss_cold_rclow@1.62", "ff_cold_rchigh@1.62", "ss_hot_rchigh@1.62",
                              "ff_hot_rclow@1.98", "ss_cold_rclow@1.98", "ff_cold_rchigh@1.98", "ss_hot_rchigh@1.98"]
    assert cs.crossings(("tt",), (1.7,)) == ["tt@1.7"]


def test_every_crossing_is_its_locked_corner_with_the_supply_replaced():
    for name in cs.crossings():
        corner, vdd = name.split("@")
        assert spice.corner(name) == dict(spice.corner(corner), vdd=float(vdd))


# -- the region margins -----------------------------------------------------------------------------
def _op(reverse=False):
    """Margins of the three cells by both methods; ngspice's per unit (NISNK1A_0), the ACM's per member."""
    acm = {"a": {"M1": 0.12, "M7": 0.05, "M4": 0.09},
           "b": {"M1": 0.11, "M7": 0.08, "M4": 0.04},
           "bias": {"NF": 0.03, "NISNK1A": 0.15, "NISNK2A": 0.07, "NISNK1B": 0.14, "NISNK2B": 0.10, "P5": 0.20}}
    ngspice = {"a": {"M1_0": 0.13, "M1_1": 0.06, "M7_0": 0.09},
               "b": {"M1_0": 0.10, "M7_0": 0.02, "M7_1": 0.12},
               "bias": {"NF_0": 0.01, "NISNK1A_0": 0.16, "NISNK1A_1": 0.05, "NISNK2A_0": 0.09, "NISNK1B_0": 0.12,
                        "NISNK2B_0": 0.08, "P5_0": 0.30}}

    def order(m):
        return dict(reversed(m.items())) if reverse else m
    return {"acm": {s: order(m) for s, m in acm.items()}, "ngspice": {s: order(m) for s, m in ngspice.items()}}


@pytest.mark.parametrize("reverse", [False, True])
def test_regions_picks_each_cell_s_least_margin_by_both_methods_in_either_order(reverse):
    g = cs.regions(_op(reverse))
    assert g["a"] == {"acm": ("M7", 0.05), "ngspice": ("M1", 0.06)}
    assert g["b"] == {"acm": ("M4", 0.04), "ngspice": ("M7", 0.02)}
    assert g["bias"] == {"acm": ("NF", 0.03), "ngspice": ("NF", 0.01)}


@pytest.mark.parametrize("reverse", [False, True])
def test_regions_picks_the_least_of_the_four_sinks_alone_in_either_order(reverse):
    # NF is the bias cell's least by both methods but is no sink; ngspice's NISNK1A is its units' least
    assert cs.regions(_op(reverse))["sinks"] == {"acm": ("NISNK2A", 0.07), "ngspice": ("NISNK1A", 0.05)}


@pytest.mark.parametrize("method", ["acm", "ngspice"])
@pytest.mark.parametrize("sink", cs.SINKS)
def test_regions_with_a_sink_missing_by_either_method_fails(method, sink):
    op = _op()
    op[method]["bias"] = {k: v for k, v in op[method]["bias"].items() if not k.startswith(sink)}
    with pytest.raises(ca.StudyError, match="no sinks"):
        cs.regions(op)


@pytest.mark.parametrize("method", ["acm", "ngspice"])
@pytest.mark.parametrize("cell", ["a", "b", "bias"])
def test_regions_of_a_cell_with_no_margin_fails(method, cell):
    op = _op()
    op[method][cell] = {}
    with pytest.raises(cob.StudyError, match="no margin"):
        cs.regions(op)
