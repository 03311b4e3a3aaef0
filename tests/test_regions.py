"""The region check from node voltages and the fitted ACM (douprim.measure.regions), and its
second opinion against ngspice's vdsat on the core at tt (douprim.studies.regions_check)."""
import math
from types import SimpleNamespace as NS

import pytest

from douprim import acm, cells
from douprim.measure import regions
from douprim.measure.regions import SAT, TRIODE, Device, RegionError
from douprim.primitives import GuardRing, MimArray, Mirror, Pair, ResistorString, TransistorGroup

T = 27.0
PT = acm.phi_t(T)              # kT/q at 27 C = 8.617333262e-5 * 300.15 = 0.0258649 V
ROW_N = NS(is_sq_a=1.5e-7, n=1.5, vt0_v=0.5, n_vsb=1.2)
ROW_P = NS(is_sq_a=2.0e-7, n=1.3, vt0_v=0.6, n_vsb=1.2)


def nfet(label="MN", intent=SAT, nets=("d", "g", "s", "b")):
    return Device(label, "nfet", 2.0, 1.0, 2.0, 1.0, 1, False, nets, intent)


def pfet(label="MP", intent=SAT, nets=("d", "g", "s", "b")):
    return Device(label, "pfet", 2.0, 1.0, 2.0, 1.0, 1, False, nets, intent)


def one(dev, volts, row, slope="n"):
    return regions.margins(volts, [dev], {dev.label: row}, T, slope)[dev.label]


# -- hand cases ----------------------------------------------------------------------------------
def test_nfet_margin_by_hand():
    # The check's default slope: VT0 0.5 V, n 1.5 for the gate, n_vsb 1.2 for the source;
    # VB 0, VS 0.2, VG 0.74, VD 0.5 (all bulk-referred as given).
    # (VP - VS)/phi_t = (VG - VT0 - n_vsb VS)/(n phi_t) = (0.74 - 0.5 - 0.24)/(1.5 phi_t) = 0:
    # q + ln q = 1 gives q = 1, i_f = q^2 + 2q = 3 (acm.i_of_v); VDSsat = phi_t (sqrt(1 + 3) + 3)
    # = 5 phi_t = 0.129325 V; margin = VDS - VDSsat = 0.3 - 0.129325 = 0.170675 V.
    v = {"d": 0.5, "g": 0.74, "s": 0.2, "b": 0.0}
    r = regions.judge(nfet(), v, ROW_N, T)
    assert r["i_f"] == pytest.approx(3.0, rel=1e-9)
    assert r["vdssat"] == pytest.approx(0.129325, abs=1e-6)
    assert one(nfet(), v, ROW_N, slope="body") == pytest.approx(0.170675, abs=1e-6)
    # the plain ACM (n for both): VP = (0.8 - 0.5)/1.5 = 0.2 = VS at VG 0.8, the same i_f = 3
    plain = {"d": 0.5, "g": 0.8, "s": 0.2, "b": 0.0}
    assert one(nfet(), plain, ROW_N, slope="n") == pytest.approx(0.170675, abs=1e-6)
    # and at VG 0.74 the plain form sees less inversion: (0.74 - 0.5)/1.5 - 0.2 = -0.04 V
    assert regions.judge(nfet(), v, ROW_N, T, slope="n")["i_f"] < 3.0


def test_pfet_margin_by_hand():
    # VT0 0.6 V, n 1.3; VB = VS = 1.8 V, so VS' = 0; VG' = VB - VG = 0.6 + 1.3 e phi_t = 0.691401 V,
    # so VP = e phi_t and (VP - VS')/phi_t = e: q - 1 + ln q = e gives q = e,
    # i_f = e^2 + 2e = 12.8256; VDSsat = phi_t (q + 1 + 3) = phi_t (e + 4) = 0.173768 V;
    # VD = 1.4 V: VDS' = 0.4 V, margin = 0.4 - 0.173768 = 0.226232 V.
    vg = 1.8 - (0.6 + 1.3 * math.e * PT)
    v = {"d": 1.4, "g": vg, "s": 1.8, "b": 1.8}
    r = regions.judge(pfet(), v, ROW_P, T)
    assert r["i_f"] == pytest.approx(math.e ** 2 + 2 * math.e, rel=1e-9)
    assert r["vdssat"] == pytest.approx(0.173768, abs=1e-6)
    assert one(pfet(), v, ROW_P) == pytest.approx(0.226232, abs=1e-6)


def test_the_temperature_sets_phi_t():
    # the pfet hand case at -40 C: phi_t = 8.617333262e-5 * 233.15 = 0.0200913 V; VG' = 0.6 + 1.3 e phi_t
    # again gives q = e, i_f = e^2 + 2e, VDSsat = phi_t (e + 4) = 0.134979 V, margin 0.4 - that = 0.265021 V
    cold = acm.phi_t(-40.0)
    v = {"d": 1.4, "g": 1.8 - (0.6 + 1.3 * math.e * cold), "s": 1.8, "b": 1.8}
    r = regions.judge(pfet(), v, ROW_P, -40.0)
    assert r["i_f"] == pytest.approx(math.e ** 2 + 2 * math.e, rel=1e-9)
    assert r["margin"] == pytest.approx(0.265021, abs=1e-6)


# -- limits --------------------------------------------------------------------------------------
def test_saturation_margin_just_past_zero_on_each_side():
    vdssat = 5 * PT                      # the nfet hand case's VDSsat
    inside = {"d": 0.2 + vdssat + 0.001, "g": 0.8, "s": 0.2, "b": 0.0}
    outside = {"d": 0.2 + vdssat - 0.001, "g": 0.8, "s": 0.2, "b": 0.0}
    assert one(nfet(), inside, ROW_N) == pytest.approx(0.001, abs=1e-9)
    assert one(nfet(), outside, ROW_N) == pytest.approx(-0.001, abs=1e-9)


def test_triode_margin_just_past_zero_on_each_side():
    vdssat = 5 * PT
    dev = nfet(intent=TRIODE)
    inside = {"d": 0.2 + vdssat - 0.001, "g": 0.8, "s": 0.2, "b": 0.0}
    outside = {"d": 0.2 + vdssat + 0.001, "g": 0.8, "s": 0.2, "b": 0.0}
    assert one(dev, inside, ROW_N) == pytest.approx(0.001, abs=1e-9)
    assert one(dev, outside, ROW_N) == pytest.approx(-0.001, abs=1e-9)


def test_pfet_signs_are_flipped_to_the_bulk():
    # the nfet hand case mirrored about 1.8 V is the same device seen as a pfet
    v = {"d": 0.5, "g": 0.8, "s": 0.2, "b": 0.0}
    mirrored = {k: 1.8 - x for k, x in v.items()}
    assert one(pfet(), mirrored, ROW_N) == pytest.approx(one(nfet(), v, ROW_N), abs=1e-12)
    # read without the flip the pfet would be off (VG' negative): the flip is what makes it work
    assert one(nfet(), mirrored, ROW_N) != pytest.approx(one(pfet(), mirrored, ROW_N), abs=1e-3)
    # a pfet whose drain is above its source (nfet-like signs) has its ends swapped
    r = regions.judge(pfet(), {"d": 1.8, "g": 1.0, "s": 1.4, "b": 1.8}, ROW_P, T)
    assert r["swapped"] and r["vds"] == pytest.approx(0.4)


def test_source_and_drain_swap_where_vd_is_below_vs():
    v = {"d": 0.5, "g": 0.74, "s": 0.2, "b": 0.0}
    swapped = {"d": 0.2, "g": 0.74, "s": 0.5, "b": 0.0}
    a, b = regions.judge(nfet(), v, ROW_N, T), regions.judge(nfet(), swapped, ROW_N, T)
    assert not a["swapped"] and b["swapped"]
    assert b["margin"] == pytest.approx(a["margin"], abs=1e-12)
    assert b["vds"] == pytest.approx(0.3) and b["i_f"] == pytest.approx(3.0, rel=1e-9)
    # triode meant: |VDS| either way
    t = nfet(intent=TRIODE)
    assert one(t, swapped, ROW_N) == pytest.approx(one(t, v, ROW_N), abs=1e-12)


def test_slope_variant_uses_n_vsb():
    v = {"d": 0.5, "g": 0.8, "s": 0.2, "b": 0.0}
    # with n_vsb = 1.2: VP = 0.3/1.2 = 0.25, VP - VS = 0.05 V, so i_f is above 3 and VDSsat above 5 phi_t
    r = regions.judge(nfet(), v, ROW_N, T, slope="n_vsb")
    assert r["vp"] == pytest.approx(0.25) and r["i_f"] > 3.0
    with pytest.raises(RegionError, match="slope factor"):
        regions.judge(nfet(), v, ROW_N, T, slope="vth")
    with pytest.raises(RegionError, match="no n_vsb"):
        regions.judge(nfet(), v, NS(is_sq_a=1e-7, n=1.4, vt0_v=0.5), T, slope="n_vsb")


# -- worst ---------------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_least_in_either_order(order):
    m = {k: {"a": 0.2, "b": 0.1}[k] for k in order}
    assert regions.worst(m) == ("b", 0.1)


def test_worst_of_two_devices_from_margins_in_both_orders():
    v = {"d": 0.5, "g": 0.8, "s": 0.2, "b": 0.0, "d2": 0.3}
    a, b = nfet("MA"), nfet("MB", nets=("d2", "g", "s", "b"))
    rows = {"MA": ROW_N, "MB": ROW_N}
    assert regions.worst(regions.margins(v, [a, b], rows, T))[0] == "MB"
    assert regions.worst(regions.margins(v, [b, a], rows, T))[0] == "MB"


def test_worst_takes_the_first_on_a_tie():
    assert regions.worst({"x": 0.1, "y": 0.1}) == ("x", 0.1)
    assert regions.worst({"y": 0.1, "x": 0.1}) == ("y", 0.1)


# -- failures ------------------------------------------------------------------------------------
GOOD = {"d": 0.5, "g": 0.8, "s": 0.2, "b": 0.0}


def test_missing_net_voltage_fails():
    with pytest.raises(RegionError, match="no voltage of net s"):
        one(nfet(), {"d": 0.5, "g": 0.8, "b": 0.0}, ROW_N)


@pytest.mark.parametrize("bad", ["0.2V", None, True, [0.2]])
def test_non_numeric_voltage_fails(bad):
    with pytest.raises(RegionError, match="not a number"):
        one(nfet(), GOOD | {"s": bad}, ROW_N)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf"), "nan"])
def test_non_finite_voltage_fails(bad):
    with pytest.raises(RegionError, match="not finite"):
        one(nfet(), GOOD | {"g": bad}, ROW_N)


def test_missing_fit_row_fails():
    with pytest.raises(RegionError, match="MN: no fit row"):
        regions.margins(GOOD, [nfet()], {}, T)
    with pytest.raises(RegionError, match="MN: no fit row"):
        regions.margins(GOOD, [nfet()], {"MN": None}, T)


@pytest.mark.parametrize("row, what", [
    (NS(is_sq_a=1e-7, n=float("nan"), vt0_v=0.5), "not finite"),
    (NS(is_sq_a=1e-7, n=0.0, vt0_v=0.5), "must be positive"),
    (NS(is_sq_a=-1e-7, n=1.4, vt0_v=0.5), "must be positive"),
    (NS(is_sq_a=1e-7, n="x", vt0_v=0.5), "not a number"),
    (NS(is_sq_a=1e-7, n=1.4), "no vt0_v"),
])
def test_garbled_fit_row_fails(row, what):
    with pytest.raises(RegionError, match=what):
        one(nfet(), GOOD, row)


def test_no_device_fails():
    with pytest.raises(RegionError, match="no device to judge"):
        regions.margins(GOOD, [], {}, T)
    with pytest.raises(RegionError, match="no margin"):
        regions.worst({})


def test_unknown_kind_or_intent_fails():
    with pytest.raises(RegionError, match="neither nfet nor pfet"):
        one(Device("MX", "npn", 1, 1, 1, 1, 1, False, ("d", "g", "s", "b"), SAT), GOOD, ROW_N)
    with pytest.raises(RegionError, match="unknown intended region"):
        one(nfet(intent="cutoff"), GOOD, ROW_N)


# -- the devices of a cell -----------------------------------------------------------------------
def toy_cell(triode=("MA",)):
    insts = [
        cells.Instance(TransistorGroup(kind="nfet", w=0.5, l=4.0, multiplier=3, pattern="parallel"),
                       [("MA", ("a", "vdd", "s1", "vss"))]),
        cells.Instance(TransistorGroup(kind="nfet", w=0.5, l=4.0, multiplier=3, pattern="series"),
                       [("MB", ("b", "vdd", "s1", "vss"))]),
        cells.Instance(Pair(kind="pfet", w=6.0, l=1.0, fingers=2, multiplier=2, pattern="ABBA"),
                       [("MC", ("a", "g1", "t", "vdd")), ("MD", ("b", "g2", "t", "vdd"))]),
        cells.Instance(Mirror(kind="pfet", w=4.0, l=2.0, multiplier=1, ratio=(2, 1, 1)),
                       [("ME", ("t", "t", "vdd", "vdd")), ("MF", ("x", "t", "vdd", "vdd")),
                        ("MG", ("y", "t", "vdd", "vdd"))]),
        cells.Instance(MimArray(w=10.0, l=10.0, multiplier=2), [("C1", ("a", "vss"))]),
        cells.Instance(ResistorString(kind="high_po", w=0.35, l=50.0, ratio=(1, 1)),
                       [("R1a", ("x", "y", "vss")), ("R1b", ("y", "t", "vss"))]),
        cells.Instance(GuardRing(kind="ptap", w=0.5, l=0.5), [("GR1", ("vss",))]),
    ]
    return cells.Cell("cci_core", ["a", "b", "vdd", "vss"], insts,
                      {"triode": triode if isinstance(triode, str) else list(triode)})


def test_devices_of_a_cell_sum_series_lengths_and_parallel_widths():
    devs = {d.label: d for d in regions.devices(toy_cell())}
    assert list(devs) == ["MA", "MB", "MC", "MD", "ME", "MF", "MG"]      # no MiM, resistor or ring
    a, b, c, e, f = devs["MA"], devs["MB"], devs["MC"], devs["ME"], devs["MF"]
    assert (a.w, a.l, a.units, a.series, a.intent) == (1.5, 4.0, 3, False, TRIODE)
    assert (b.w, b.l, b.units, b.series, b.intent) == (0.5, 12.0, 3, True, SAT)
    assert (b.unit_w, b.unit_l, b.nets) == (0.5, 4.0, ("b", "vdd", "s1", "vss"))
    assert (c.kind, c.w, c.l, c.unit_w, c.units) == ("pfet", 24.0, 1.0, 6.0, 2)   # 2 units of 2 fingers
    assert (e.w, e.units, f.w, f.units) == (8.0, 2, 4.0, 1)                       # mirror 2:1:1


def test_a_triode_name_that_is_no_transistor_fails():
    with pytest.raises(RegionError, match=r"names \['M99'\]"):
        regions.devices(toy_cell(triode=("MA", "M99")))
    with pytest.raises(RegionError, match="not a list"):
        regions.devices(toy_cell(triode="MA"))


def test_devices_of_the_design_file_are_its_mos_members():
    cell = cells.load()
    devs = regions.devices(cell)
    mos = [n for i in cell.instances if getattr(i.primitive, "kind", "") in ("nfet", "pfet") for n in i.names]
    assert [d.label for d in devs] == mos
    assert {d.label for d in devs if d.intent == TRIODE} == set(cell.sizes.get("triode", []))


# -- node voltages and the values file -----------------------------------------------------------
def test_node_voltages_read_ports_by_name_and_inner_nets_under_the_prefix():
    vals = {"v(a)": 0.3, "v(xdut.s1)": 0.1, "v(s1)": 9.0}
    got = regions.node_voltages(vals, ["a", "s1"], "xdut.", ports=["a"])
    assert got == {"a": 0.3, "s1": 0.1}
    got = regions.node_voltages({"v(xtop.na)": 0.4, "v(xdut.s1)": 0.1}, ["a", "s1"], "xdut.", ports=["a"],
                                port_names={"a": "xtop.na"})
    assert got["a"] == 0.4
    with pytest.raises(RegionError, match=r"no voltage of net s1 \(no value v\(xdut.s1\)\)"):
        regions.node_voltages({"v(a)": 0.3, "v(s1)": 0.1}, ["a", "s1"], "xdut.", ports=["a"])
    with pytest.raises(RegionError, match="not finite"):
        regions.node_voltages({"v(a)": float("nan")}, ["a"], ports=["a"])
    with pytest.raises(RegionError, match="not a number"):
        regions.node_voltages({"v(a)": "0.3x"}, ["a"], ports=["a"])


def test_values_file_garbled_or_repeated_voltage_fails():
    assert regions.read_values("v(a) = 3.000000e-01\nnote: x = y\n") == {"v(a)": 0.3}
    with pytest.raises(RegionError, match="line 2"):
        regions.read_values("v(a) = 0.3\nv(xdut.s1) = 0.1x\n")
    with pytest.raises(RegionError, match="given twice"):
        regions.read_values("v(a) = 0.3\nv(A) = 0.3\n")


# -- the fit rows --------------------------------------------------------------------------------
def test_grid_length_exact_longer_or_missing():
    grid = (0.5, 1.0, 8.0)
    assert regions.grid_l(8.0, grid) == 8.0
    assert regions.grid_l(8.001, grid) == 8.0          # just past the longest: the longest row
    assert regions.grid_l(0.5, grid) == 0.5
    for bad in (7.999, 0.499, 2.0):
        with pytest.raises(RegionError, match="neither a fit grid length"):
            regions.grid_l(bad, grid)


def test_fit_rows_take_the_w_class_of_the_unit_finger():
    from douprim import fit as fitmod
    table = {("tt", k, w, l): NS(tag=(k, w, l)) for k in fitmod.KINDS for w in fitmod.GRID_W
             for l in fitmod.GRID_L}
    l = fitmod.GRID_L[1]
    edge = fitmod.W_CLASS_EDGE
    devs = [Device("MA", "nfet", 9, l, edge, l, 1, False, ("d", "g", "s", "b"), SAT),
            Device("MB", "nfet", 9, l, edge + 0.01, l, 1, False, ("d", "g", "s", "b"), SAT),
            Device("MC", "pfet", 9, 2 * max(fitmod.GRID_L), 0.5, 2 * max(fitmod.GRID_L), 1, False,
                   ("d", "g", "s", "b"), SAT)]
    rows = regions.fit_rows(table, "tt", devs)
    assert rows["MA"].tag == ("nfet", fitmod.GRID_W[0], l)
    assert rows["MB"].tag == ("nfet", fitmod.GRID_W[1], l)
    assert rows["MC"].tag == ("pfet", fitmod.GRID_W[0], max(fitmod.GRID_L))
    with pytest.raises(RegionError, match="MA: no fit row at ss_hot_rchigh"):
        regions.fit_rows(table, "ss_hot_rchigh", devs)


# -- the command line ----------------------------------------------------------------------------
TOY_DESIGN = """
[core]
ports = ["d", "g", "vdd", "vss"]
triode = []
[[core.device]]
primitive = "group"
params = {kind = "nfet", w = 2.0, l = 1.0, multiplier = 1, pattern = "parallel"}
members = [["MN", ["d", "g", "s1", "vss"]]]
[[core.device]]
primitive = "group"
params = {kind = "pfet", w = 2.0, l = 1.0, multiplier = 1, pattern = "parallel"}
members = [["MP", ["d", "g", "vdd", "vdd"]]]
"""
# MN is the nfet hand case (margin 0.170675 V); MP has VS' = 0, VG' = 1.0 V, VD' = 1.3 V with
# VT0 0.6, n 1.3: VP = 0.30769 V, a strong-ish inversion, and a margin near 1.3 - 0.34 V.
TOY_VALUES = "v(d) = 5.000000e-01\nv(g) = 7.400000e-01\nv(xdut.s1) = 2.000000e-01\nv(vdd) = 1.8\nv(vss) = 0\n"


@pytest.fixture
def toy(tmp_path, monkeypatch):
    design = tmp_path / "design.toml"
    design.write_text(TOY_DESIGN)
    rows = {("tt", "nfet", 1.0): ROW_N, ("tt", "pfet", 1.0): ROW_P}

    def row_for(fit, corner, kind, w, l):
        if (corner, kind, l) not in fit:
            raise ValueError(f"no row for {corner} {kind} L {l}")
        return fit[(corner, kind, l)]
    fake = NS(GRID_L=(1.0,), load_fit=lambda path=None: rows, row_for=row_for)
    monkeypatch.setattr(regions, "_fit_module", lambda: fake)
    return design, tmp_path


def cli(capsys, *argv):
    code = regions.main(list(argv))
    out = capsys.readouterr()
    return code, out.out, out.err


def test_cli_prints_every_device_and_the_least_margin(toy, capsys):
    design, tmp = toy
    (tmp / "v.txt").write_text(TOY_VALUES)
    code, out, err = cli(capsys, "--corner", "tt", "--values", str(tmp / "v.txt"), "--design", str(design))
    assert code == 0, err
    lines = out.strip().splitlines()
    mp = regions.judge(regions.devices(cells.load(design))[1], {"d": 0.5, "g": 0.74, "vdd": 1.8}, ROW_P, T)
    assert mp["margin"] > 0.170675                        # so MN is the least
    assert lines[0].startswith("MN") and lines[1].startswith("MP")
    assert lines[-1] == "region_margin_mv = 170.675"


def test_cli_takes_the_corner_s_temperature(toy, capsys, monkeypatch):
    design, tmp = toy
    fake = regions._fit_module()
    rows = {("ss_cold_rclow", k, l): r for (_, k, l), r in fake.load_fit().items()}
    monkeypatch.setattr(regions, "_fit_module", lambda: NS(GRID_L=fake.GRID_L, load_fit=lambda path=None: rows,
                                                           row_for=fake.row_for))
    (tmp / "v.txt").write_text(TOY_VALUES)
    code, out, err = cli(capsys, "--corner", "ss_cold_rclow", "--values", str(tmp / "v.txt"), "--design", str(design))
    # the nfet hand case at -40 C: 0.3 - 5 phi_t(-40 C) = 0.3 - 0.100457 = 0.199543 V
    assert code == 0, err
    assert out.strip().splitlines()[-1] == "region_margin_mv = 199.543"


def test_cli_fails_without_a_figure_on_a_missing_node(toy, capsys):
    design, tmp = toy
    (tmp / "v.txt").write_text(TOY_VALUES.replace("v(xdut.s1) = 2.000000e-01\n", ""))
    code, out, err = cli(capsys, "--corner", "tt", "--values", str(tmp / "v.txt"), "--design", str(design))
    assert code != 0 and "region_margin_mv" not in out and "net s1" in err


def test_cli_fails_without_a_figure_on_a_garbled_number(toy, capsys):
    design, tmp = toy
    (tmp / "v.txt").write_text(TOY_VALUES.replace("7.400000e-01", "7.4000O0e-01"))
    code, out, err = cli(capsys, "--corner", "tt", "--values", str(tmp / "v.txt"), "--design", str(design))
    assert code != 0 and "region_margin_mv" not in out and "v(g)" in err


def test_cli_fails_on_an_unknown_corner_a_missing_row_or_file(toy, capsys):
    design, tmp = toy
    (tmp / "v.txt").write_text(TOY_VALUES)
    code, out, err = cli(capsys, "--corner", "nocorner", "--values", str(tmp / "v.txt"), "--design", str(design))
    assert code != 0 and "region_margin_mv" not in out and "unknown corner" in err
    code, out, err = cli(capsys, "--corner", "fs_hot", "--values", str(tmp / "v.txt"), "--design", str(design))
    assert code != 0 and "region_margin_mv" not in out and "no fit row" in err
    code, out, err = cli(capsys, "--corner", "tt", "--values", str(tmp / "none.txt"), "--design", str(design))
    assert code != 0 and "region_margin_mv" not in out and "no values file" in err
    code, out, err = cli(capsys, "--corner", "tt", "--values", str(tmp / "v.txt"), "--design", str(design),
                         "--port", "nosuch=x")
    assert code != 0 and "region_margin_mv" not in out and "no ports" in err


def test_cli_fails_without_a_fit_loader(tmp_path, capsys, monkeypatch):
    def gone():
        raise RegionError("no fit loader (douprim.fit): test")
    monkeypatch.setattr(regions, "_fit_module", gone)
    (tmp_path / "v.txt").write_text(TOY_VALUES)
    code, out, err = cli(capsys, "--corner", "tt", "--values", str(tmp_path / "v.txt"))
    assert code != 0 and "region_margin_mv" not in out and "no fit loader" in err


# -- second opinion: the core's operating point at tt against ngspice's vdsat ---------------------
@pytest.fixture(scope="module")
def tt_op():
    from douprim import corebench
    from douprim.studies import regions_check
    cell = cells.load()
    res = corebench.run_corner("tt", cell=cell)
    fit = regions.load_fit()
    return res, cell, fit, regions_check.compare(res, cell, fit, "tt")


def test_moderate_inversion_vdssat_agrees_with_ngspice(tt_op):
    """Where the ACM's and BSIM4's definitions of VDSsat meet (moderate inversion, 1 <= i_f <= 100;
    a series group is left out, its ngspice side is one unit of a different VDS), the ACM's VDSsat
    is held within AGREE_TOL_V (under 50 mV) of ngspice's vdsat. Weak- and strong-inversion devices
    part by definition; they are listed in the region check document."""
    from douprim.studies.regions_check import AGREE_TOL_V
    band = [r for r in tt_op[3] if r["level"] == "moderate" and not r["series"]]
    assert band, "no device of the core is in moderate inversion at tt: nothing to hold"
    assert AGREE_TOL_V < 0.050
    far = {r["label"]: round(r["d_vdssat"] * 1e3, 1) for r in band if abs(r["d_vdssat"]) > AGREE_TOL_V}
    assert not far, f"ACM VDSsat - ngspice vdsat beyond {AGREE_TOL_V * 1e3:.0f} mV (mV): {far}"


def test_weak_inversion_acm_vdssat_is_above_ngspice(tt_op):
    """The known difference of the document: in weak inversion the ACM's VDSsat (about 4 phi_t)
    sits above BSIM4's (about 2 phi_t), so the ACM's saturation margin is the smaller."""
    weak = [r for r in tt_op[3] if r["level"] == "weak" and not r["series"]]
    assert weak, "no device of the core is in weak inversion at tt: nothing to hold"
    assert all(r["d_vdssat"] > 0 for r in weak), {r["label"]: r["d_vdssat"] for r in weak}


def test_a_50_mv_shift_of_a_drain_moves_the_acm_margin_by_50_mv(tt_op):
    res, cell, fit, _ = tt_op
    devs = regions.devices(cell)
    rows = regions.fit_rows(fit, "tt", devs)
    volts = regions.cell_voltages(res["values"], cell, devs)
    base = regions.details(volts, devs, rows, T)
    seen = []
    for d in devs:
        r = base[d.label]
        # the bulk-referred drain is the net at the higher |V - VB|; move it 50 mV further out
        net = d.nets[2] if r["swapped"] else d.nets[0]
        if [n for n in d.nets if n == net][1:]:
            continue            # a diode (drain on gate) or a drain on the bulk: the shift moves more
        seen.append(d.label)
        step = 0.050 if d.kind == "nfet" else -0.050
        moved = regions.margins(volts | {net: volts[net] + step}, [d], {d.label: rows[d.label]}, T)[d.label]
        want = 0.050 if d.intent == SAT else -0.050
        assert moved - r["margin"] == pytest.approx(want, abs=1e-9), d.label
    assert seen, "no device with a drain of its own to shift"


def test_cli_on_the_tt_operating_point(tt_op, tmp_path, capsys):
    res, cell, fit, rows = tt_op
    text = "".join(f"{k} = {v:.9e}\n" for k, v in res["values"].items() if k.startswith("v("))
    (tmp_path / "op.txt").write_text(text)
    code, out, err = cli(capsys, "--corner", "tt", "--values", str(tmp_path / "op.txt"))
    assert code == 0, err
    least = min(r["acm_margin"] for r in rows)
    assert out.strip().splitlines()[-1] == f"region_margin_mv = {least * 1e3:.3f}"
