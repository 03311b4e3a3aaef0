"""Second opinions on the sizer (architecture 6, "fu"): its f_u against the simulated core at tt,
and the sense of the ratio: doubling W2 raises f_u. Both run the core's integration transient
(douprim.corebench, bench benches/core.sp.j2, ideal bias sources in the bench only)."""
import math
from dataclasses import replace

import pytest

from douprim import cells, corebench
from douprim.sizer import core as sz_core, core_report as sz_core_report, core_search as sz_search, data as sz_data


def k_sim(res) -> tuple[float, float]:
    """K_core from the transient's slopes under +1 uA and -1 uA (A/s per A)."""
    return res["slope_up"] / 1e-6, -res["slope_dn"] / 1e-6


@pytest.fixture(scope="module")
def tt_tran():
    cell = cells.load()
    return cell, corebench.run_corner("tt", tran=True, cell=cell)


def test_sizer_fu_within_20_percent_of_the_simulated_core_at_tt(tt_tran):
    cell, res = tt_tran
    up, dn = k_sim(res)
    # both signs integrate alike: a ringing follower loop (seen with 32/1 followers) splits them
    assert up > 0 and dn > 0 and abs(up / dn - 1) < 0.2, (up, dn)
    fu_sim = 2 * cell.sizes["m_sub"] * (up + dn) / 2 / (2 * math.pi) / 1e3
    fu_sizer = cell.sizes["predicted_fu_khz_tt"]
    assert 0.8 < fu_sim / fu_sizer < 1.2, (fu_sim, fu_sizer)


def test_doubling_w2_raises_fu(tt_tran, tmp_path):
    cell, res = tt_tran
    data = sz_data.load()
    ch = sz_search.read_choice()
    d = sz_search.build(data, ch)
    wide = replace(d, m2=replace(d.m2, unit_w=2 * d.m2.unit_w))
    design = tmp_path / "design.toml"
    design.write_text(sz_core_report.design_toml(wide, sz_core.judge(data, wide, with_stack=False)))
    variant = cells.load(design)
    netlist = tmp_path / "cci_core.spice"
    netlist.write_text(variant.netlist(source="a test variant: W2 doubled"))
    res2 = corebench.run_corner("tt", tran=True, cell=variant, netlist=netlist, folder=tmp_path / "run")
    k1, k2 = sum(k_sim(res)) / 2, sum(k_sim(res2)) / 2
    predicted = sz_core.fu_terms(data, "tt", wide, True)["k_core"] / sz_core.fu_terms(data, "tt", d, True)["k_core"]
    assert predicted == pytest.approx(2.0, rel=0.05)         # the sizer: K follows W2/L2
    assert k2 / k1 > 1.3, (k1, k2)                           # the simulated sense, and most of the size
