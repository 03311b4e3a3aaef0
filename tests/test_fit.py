"""The ACM fit, the follower's slope, the gm/ID table, the card's TC, the loaders (douprim.fit)."""
import math
from pathlib import Path

import numpy as np
import pytest

from douprim import acm, fit, spice

VG = np.round(np.arange(0, 1.8 + 1e-9, 0.005), 6)


def synthetic(is_sq, n, vt0, w, l, temp, vds=fit.VDS):
    return np.array([acm.drain_current(v, 0.0, vds, vt0, n, is_sq, w, l, temp) for v in VG])


# -- the array equations against douprim.acm ----------------------------------------------------
def test_array_equations_match_acm():
    vs = np.linspace(-45, 250, 400)
    i, q = fit.i_of_v(vs)
    ref = np.array([acm.i_of_v(v) for v in vs])
    assert np.allclose(i, ref, rtol=1e-10, atol=0)
    assert np.allclose(q, np.sqrt(1 + ref) - 1, rtol=1e-6)
    ids = fit.model_id(1.7e-7, 1.38, 0.6, VG[::20], 5, 1, -40)
    ref = [acm.drain_current(v, 0, fit.VDS, 0.6, 1.38, 1.7e-7, 5, 1, -40) for v in VG[::20]]
    assert np.allclose(ids, ref, rtol=1e-9)


def test_gate_voltage_at_equal_current_inverts_the_model():
    ids = fit.model_id(2e-7, 1.45, 0.9, VG[100:300:10], 0.5, 8, 85)
    vg = fit.model_vg(2e-7, 1.45, 0.9, ids, 0.5, 8, 85)
    assert np.allclose(vg, VG[100:300:10], atol=1e-9)


# -- recovery of known parameters ---------------------------------------------------------------
@pytest.mark.parametrize("kind,is_sq,n,vt0", [("nfet", 1.6e-7, 1.35, 0.55), ("pfet", 5e-8, 1.45, 0.9)])
@pytest.mark.parametrize("temp", [-40.0, 85.0])
def test_known_parameters_are_recovered(kind, is_sq, n, vt0, temp):
    w, l = 5.0, 2.0
    ids = synthetic(is_sq, n, vt0, w, l, temp)
    lo, hi = fit.FIT_RANGE[kind]
    f = fit.fit_device(VG, ids, w, l, temp, lo, hi)
    assert f.is_sq == pytest.approx(is_sq, rel=0.02)
    assert f.n == pytest.approx(n, rel=0.02)
    assert f.vt0 == pytest.approx(vt0, rel=0.02)
    assert f.err_id_pct < 0.1 and f.err_vg_mv < 0.1
    assert lo <= f.lo < f.hi <= hi and f.points > 50


def test_a_model_that_misses_reports_its_error():
    ids = synthetic(1.6e-7, 1.35, 0.55, 5, 1, 27) * (1 + 0.1 * np.sin(VG * 9))
    f = fit.fit_device(VG, ids, 5, 1, 27, *fit.FIT_RANGE["nfet"])
    assert 2 < f.err_id_pct < 25 and f.err_vg_mv > 1


def test_the_fitted_range_must_hold_points():
    ids = synthetic(1.6e-7, 1.35, 0.55, 5, 1, 27)
    with pytest.raises(fit.FitError, match="holds 0 sweep points"):
        fit.fit_device(VG, ids, 5, 1, 27, 1e-3, 1e-2)          # above the sweep's reach
    isq = ids / 5
    k = int(np.searchsorted(isq, 1e-7))
    eight = fit.fit_device(VG, ids, 5, 1, 27, isq[k], isq[k + fit.MIN_POINTS - 1])
    assert eight.points == fit.MIN_POINTS
    with pytest.raises(fit.FitError, match=f"holds {fit.MIN_POINTS - 1} sweep points"):
        fit.fit_device(VG, ids, 5, 1, 27, isq[k], isq[k + fit.MIN_POINTS - 2])


def test_a_current_that_does_not_rise_fails():
    ids = synthetic(1.6e-7, 1.35, 0.55, 5, 1, 27)
    ids[150] = ids[149] * 0.5
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit_device(VG, ids, 5, 1, 27, *fit.FIT_RANGE["nfet"])


# -- the worst pick ------------------------------------------------------------------------------
def test_worst_picks_the_greatest_in_either_order():
    a = {"corner": "tt", "err": 3.0}
    b = {"corner": "ss_hot_rchigh", "err": 7.5}
    assert fit.worst([a, b], "err") is b
    assert fit.worst([b, a], "err") is b


def test_worst_refuses_nothing_and_not_a_number():
    with pytest.raises(fit.FitError):
        fit.worst([], "err")
    with pytest.raises(fit.FitError):
        fit.worst([{"err": 1.0}, {"err": float("nan")}], "err")
    with pytest.raises(fit.FitError):
        fit.worst([{"err": "7"}], "err")


# -- the follower's slope and the gm/ID table --------------------------------------------------
def test_follower_slope_is_the_secant_over_the_range():
    vg = np.arange(0, 2.2 + 1e-9, 0.005)
    vs = (vg - 0.5) / 1.25 + 0.01 * (vg - 0.5) ** 2      # slope moves: the average is what counts
    got = fit.n_vsb(vg, vs)
    v = lambda s: np.interp(s, vs, vg)                    # noqa: E731
    assert got == pytest.approx((v(0.6) - v(0.1)) / 0.5, rel=1e-6)
    assert 1.2 < got < 1.26


def test_follower_that_does_not_reach_the_range_fails():
    vg = np.arange(0, 1.8 + 1e-9, 0.005)
    vs = (vg - 1.0) / 1.3                                 # tops at 0.615 V: passes
    fit.n_vsb(vg, vs)
    with pytest.raises(fit.FitError, match="spans"):
        fit.n_vsb(vg, (vg - 1.05) / 1.3)                  # tops at 0.577 V


def test_gmid_of_an_exponential_is_flat():
    pt = acm.phi_t(27)
    ids = 1e-12 * np.exp(VG / (1.3 * pt))
    rows = fit.gmid_rows(VG, ids, 5, 1)
    assert rows[0][0] == pytest.approx(1e-9) and len(rows) == 21
    assert all(g == pytest.approx(1 / (1.3 * pt), rel=1e-3) for _, _, g in rows)
    assert rows[0][1] == pytest.approx(1.3 * pt * math.log(1e-9 * 5 / 1e-12), abs=1e-6)


def test_gmid_rows_stop_where_the_sweep_stops_and_fail_when_it_starts_too_high():
    pt = acm.phi_t(27)
    ids = 1e-14 * np.exp(VG / (1.3 * pt))
    cut = ids < 2e-5
    rows = fit.gmid_rows(VG[cut], ids[cut], 1, 1)
    assert rows[-1][0] == pytest.approx(1.77828e-5, rel=1e-4)
    with pytest.raises(fit.FitError, match="starts at"):
        fit.gmid_rows(VG, ids + 2e-9, 1, 1)


# -- sweeps as ngspice writes them ------------------------------------------------------------
def _sweep(path: Path, rows: int, names=("vg", "id0")) -> Path:
    text = " v-sweep " + " ".join(names) + "\n"
    for k in range(rows):
        text += f" {k * 0.005:.10e} {k * 0.005:.10e} {1e-9 * (k + 1):.10e}\n"
    path.write_text(text)
    return path


def test_a_whole_sweep_reads(tmp_path):
    got = fit.read_sweep(_sweep(tmp_path / "s.txt", 361), ["vg", "id0"], 361)
    assert got["id0"][-1] == pytest.approx(361e-9) and len(got["vg"]) == 361


def test_empty_truncated_short_garbled_and_missing_sweeps_fail(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(fit.FitError, match="empty"):
        fit.read_sweep(tmp_path / "empty.txt", ["vg", "id0"], 361)
    with pytest.raises(fit.FitError, match="360 rows"):
        fit.read_sweep(_sweep(tmp_path / "t.txt", 360), ["vg", "id0"], 361)
    p = _sweep(tmp_path / "c.txt", 361)
    lines = p.read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:2])
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError, match="row 200 has 2 values"):
        fit.read_sweep(p, ["vg", "id0"], 361)
    p = _sweep(tmp_path / "g.txt", 361)
    p.write_text(p.read_text().replace("1.0000000000e-07", "1.0000000000e-0x", 1))
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_sweep(p, ["vg", "id0"], 361)
    p = _sweep(tmp_path / "n.txt", 361)
    p.write_text(p.read_text().replace("1.0000000000e-07", "nan", 1))
    with pytest.raises(fit.FitError, match="not finite"):
        fit.read_sweep(p, ["vg", "id0"], 361)
    with pytest.raises(fit.FitError, match="columns"):
        fit.read_sweep(_sweep(tmp_path / "h.txt", 361, ("vg", "id1")), ["vg", "id0"], 361)
    with pytest.raises(fit.FitError, match="no sweep file"):
        fit.read_sweep(tmp_path / "none.txt", ["vg", "id0"], 361)


# -- the card's TC and the corner's sheet resistance --------------------------------------------
CARD_LINE = ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25"


def test_card_tc_of_the_kit():
    from douprim import pdk
    a, b, tc2, tnom = fit.card_tc(pdk.kit_file(fit.CARD).read_text())
    assert (a, b, tc2, tnom) == (-1.47e-3, -5e-7, 2.7e-6, 25.0)
    assert a + b * 2000 == pytest.approx(-2.47e-3)


@pytest.mark.parametrize("line", [
    ".model resbody r tc1 = -2.47e-3 tc2 = 2.7e-6 tnom = 25",
    ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6",
    ".model resbody r tc1 = {-1.47e-3-5e-7*sw_rs_other} tc2 = 2.7e-6 tnom = 25",
    ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25 tc3 = 1",
])
def test_card_tc_fails_on_a_changed_line(line):
    with pytest.raises(fit.FitError, match="changed form"):
        fit.card_tc("* card\n" + line + "\n")


def test_card_tc_fails_without_or_with_two_lines():
    with pytest.raises(fit.FitError, match="0 '.model resbody' lines"):
        fit.card_tc("* nothing here\n")
    with pytest.raises(fit.FitError, match="2 '.model resbody' lines"):
        fit.card_tc(CARD_LINE + "\n" + CARD_LINE + "\n")


def test_sheet_resistance_of_each_passive_corner():
    cs = spice.corners()
    assert fit.xhigh_rs(spice.header(cs["tt"])) == pytest.approx(2000)
    assert fit.xhigh_rs(spice.header(cs["ss_hot_rchigh"])) == pytest.approx(2300)
    assert fit.xhigh_rs(spice.header(cs["ff_hot_rclow"])) == pytest.approx(1700)
    with pytest.raises(fit.FitError):
        fit.xhigh_rs("* a header without a resistor parameter file\n")


# -- loaders ----------------------------------------------------------------------------------
CORNERS = ["tt", "sf_cold"]


def _grid_csv(path: Path, columns, corners, rows, edit=None) -> Path:
    """A test file of the given columns: rows(corner, kind, w, l) gives each grid point's lines."""
    lines = ["# test file", ",".join(columns)]
    for c in corners:
        for k in fit.KINDS:
            for w, l in fit.GRID:
                lines += rows(c, k, w, l)
    text = "\n".join(lines) + "\n"
    path.write_text(edit(text) if edit else text)
    return path


def _fit_csv(path: Path, corners=CORNERS, drop=None, edit=None) -> Path:
    return _grid_csv(path, fit.FIT_COLUMNS, corners, lambda c, k, w, l: [] if drop == (c, k, w, l) else
                     [f"{c},{k},{w:g},{l:g},1.6e-07,1.4,0.6,1.2,17.2,79.1,1.04e-08,9.94e-05,244"], edit)


def test_fit_loader_reads_a_whole_file(tmp_path):
    rows = fit.load_fit(_fit_csv(tmp_path / "f.csv"), corners=CORNERS)
    assert len(rows) == 2 * 2 * len(fit.GRID)
    r = rows[("sf_cold", "pfet", 5.0, 8.0)]
    assert isinstance(r, fit.FitRow) and r.points == 244 and r.is_sq_a == pytest.approx(1.6e-7)
    with pytest.raises(Exception):
        r.n = 2.0                                           # frozen


@pytest.mark.parametrize("edit,match", [
    (lambda t: t.replace(",n_vsb", "", 1), "columns differ"),
    (lambda t: t.replace("points", "points,extra", 1), "columns differ"),
    (lambda t: t.replace("1.6e-07", "1.6e-0x", 1), "not a number"),
    (lambda t: t.replace("1.6e-07", "inf", 1), "not finite"),
    (lambda t: t.replace(",244\n", ",\n", 1), "not a number"),
    (lambda t: t.replace(",244\n", "\n", 1), "has 12 values"),
    (lambda t: t.replace("tt,nfet,0.5,0.5", "tt,nfet,0.5,3", 1), "not a grid point"),
])
def test_fit_loader_fails_on_a_bad_file(tmp_path, edit, match):
    with pytest.raises(fit.FitError, match=match):
        fit.load_fit(_fit_csv(tmp_path / "f.csv", edit=edit), corners=CORNERS)


def test_fit_loader_fails_on_a_missing_corner_grid_point_or_file(tmp_path):
    with pytest.raises(fit.FitError, match="missing"):
        fit.load_fit(_fit_csv(tmp_path / "a.csv", corners=["tt"]), corners=CORNERS)
    with pytest.raises(fit.FitError, match="missing 1 "):
        fit.load_fit(_fit_csv(tmp_path / "b.csv", drop=("tt", "pfet", 5.0, 2.0)), corners=CORNERS)
    with pytest.raises(fit.FitError, match="not in the locked list"):
        fit.load_fit(_fit_csv(tmp_path / "c.csv", corners=CORNERS + ["nokit"]), corners=CORNERS)
    with pytest.raises(fit.FitError, match="no such file"):
        fit.load_fit(tmp_path / "none.csv", corners=CORNERS)


def _kit_csv(path: Path, corners=CORNERS, edit=None) -> Path:
    lines = ["# test file", ",".join(fit.KIT_COLUMNS)]
    for c in corners:
        lines.append(f"{c},tt,27,typ,typ,3154.57,-2.76,994.9,963.3,2e-15,1.5e-16,0.74,0.69,0.68,0.63,1.007,"
                     "-0.00247,2.7e-06,25,350.7,32.3,7.84e-15,1.65e-16,1.06e-15,1.03e-16,7.5e-15,1.04e-16,"
                     "5.98e-16,1.33e-16")
    text = "\n".join(lines) + "\n"
    path.write_text(edit(text) if edit else text)
    return path


def _each_fails(load, write, cases):
    """Each (edit, message): the loader fails with that message on the file written with the edit."""
    for edit, match in cases:
        with pytest.raises(fit.FitError, match=match):
            load(write(edit), corners=CORNERS)


def test_grid_length_exact_longer_or_missing():
    assert fit.grid_length(8.0) == 8.0
    assert fit.grid_length(20.0) == 20.0
    assert fit.grid_length(20.001) == 20.0            # just past the longest: the longest row
    for bad in (3.0, 0.49, 8.001):
        with pytest.raises(fit.FitError, match="neither a fit grid length"):
            fit.grid_length(bad)


def test_kit_loader(tmp_path):
    rows = fit.load_kit(_kit_csv(tmp_path / "k.csv"), corners=CORNERS)
    assert rows["sf_cold"].xhigh_tc1 == pytest.approx(-2.47e-3) and rows["tt"].res == "typ"
    assert rows["tt"].cox_nfet_f_per_um2 == pytest.approx(7.84e-15) and rows["tt"].cjsw_pfet_f_per_um == 1.33e-16
    _each_fails(fit.load_kit, lambda edit: _kit_csv(tmp_path / "k.csv", edit=edit),
                [(lambda t: t.replace(",stack_drift", "", 1), "columns differ"),
                 (lambda t: t.replace("1.007", "1.0o7", 1), "not a number"),
                 (lambda t: t.replace("1.007", "nan", 1), "not finite"),
                 (lambda t: t.replace(",cov_pfet_f_per_um", "", 1), "columns differ"),
                 (lambda t: t.replace("7.84e-15", "7.84e-l5", 1), "cox_nfet_f_per_um2 = '7.84e-l5' is not a number"),
                 (lambda t: t.replace(",1.33e-16\n", ",\n", 1), "cjsw_pfet_f_per_um = '' is not a number")])
    with pytest.raises(fit.FitError, match="corners missing"):
        fit.load_kit(_kit_csv(tmp_path / "k.csv", corners=["tt"]), corners=CORNERS)
    with pytest.raises(fit.FitError, match="no such file"):
        fit.load_kit(tmp_path / "none.csv", corners=CORNERS)


def _gmid_csv(path: Path, corners=CORNERS, top=None, edit=None) -> Path:
    return _grid_csv(path, fit.GMID_COLUMNS, corners, lambda c, k, w, l: [
        f"{c},{k},{w:g},{l:g},{t:.6g},0.5,20" for t in fit.gmid_targets() if not (top and t > top * 1.0001)], edit)


def test_gmid_loader(tmp_path):
    tables = fit.load_gmid(_gmid_csv(tmp_path / "g.csv"), corners=CORNERS)
    t = tables[("tt", "pfet", 0.5, 1.0)]
    assert len(t.id_per_sq_a) == 21 and t.at(3e-7) == pytest.approx((0.5, 20))
    with pytest.raises(fit.FitError, match="outside"):
        t.at(2e-4)
    # just reaching and just short of the least top a table must reach
    fit.load_gmid(_gmid_csv(tmp_path / "g.csv", top=fit.GMID_MIN_TOP["nfet"]), corners=CORNERS)
    with pytest.raises(fit.FitError, match="4-a-decade"):
        fit.load_gmid(_gmid_csv(tmp_path / "g.csv", top=fit.GMID_MIN_TOP["nfet"] / 1.5), corners=CORNERS)
    _each_fails(fit.load_gmid, lambda edit: _gmid_csv(tmp_path / "g.csv", edit=edit),
                [(lambda t: t.replace(",gm_over_id", "", 1), "columns differ"),
                 (lambda t: t.replace(",20\n", ",2O\n", 1), "not a number"),
                 (lambda t: t.replace(",20\n", ",inf\n", 1), "not finite"),
                 (lambda t: t.replace("\ntt,nfet,0.5,0.5,3.16228e-09,0.5,20", "", 1), "4-a-decade")])
    with pytest.raises(fit.FitError, match="missing"):
        fit.load_gmid(_gmid_csv(tmp_path / "g.csv", corners=["tt"]), corners=CORNERS)


def test_committed_files_load():
    f, k, g = fit.load_fit(), fit.load_kit(), fit.load_gmid()
    n = len(spice.corners())
    assert len(f) == n * 2 * len(fit.GRID) and len(k) == n and len(g) == len(f)


# -- row_for -----------------------------------------------------------------------------------
def test_row_for_takes_the_same_length_and_the_width_class(tmp_path):
    rows = fit.load_fit(_fit_csv(tmp_path / "f.csv"), corners=CORNERS)
    assert fit.row_for(rows, "tt", "nfet", 1.0, 8).w_um == 0.5          # the edge: 0.5 row
    assert fit.row_for(rows, "tt", "nfet", 1.01, 8).w_um == 5.0         # just past it: 5 row
    assert fit.row_for(rows, "tt", "pfet", 40, 0.5).l_um == 0.5
    for l in (3.0, 0.15, 8.001, 20.5):
        with pytest.raises(fit.FitError, match="not a grid length"):
            fit.row_for(rows, "tt", "nfet", 5, l)
    with pytest.raises(fit.FitError):
        fit.row_for(rows, "tt", "nfet_lvt", 5, 1)
    with pytest.raises(fit.FitError):
        fit.row_for(rows, "tt", "nfet", 0, 1)
    with pytest.raises(fit.FitError, match="no fit row"):
        fit.row_for(rows, "ss_hot_rchigh", "nfet", 5, 1)


# -- the real deck at tt against the committed file ---------------------------------------------
def test_tt_deck_against_the_committed_rows(tmp_path):
    run = fit.run_corner("tt", folder=tmp_path / "tt")
    fits, kit, gm = fit.analyse(run)
    committed = fit.load_fit()
    assert len(fits) == 2 * len(fit.GRID)
    for r in fits:
        c = committed[("tt", r["device"], r["w_um"], r["l_um"])]
        for key in ("is_sq_a", "n", "vt0_v", "n_vsb", "err_id_pct", "err_vg_mv"):
            assert r[key] == pytest.approx(getattr(c, key), rel=0.01), (r["device"], r["w_um"], r["l_um"], key)
    ck = fit.load_kit()["tt"]
    for key in fit.KIT_COLUMNS[5:]:
        assert kit[key] == pytest.approx(getattr(ck, key), rel=0.01), key
