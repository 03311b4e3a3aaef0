"""A_VT from neighbouring pairs (douprim.avt): the arithmetic, the pair count, the printed values,
and the seed that fixes the kit's mismatch draws."""
import math

import numpy as np
import pytest

from douprim import avt


def test_known_spread_is_recovered():
    rng = np.random.default_rng(7)
    w, l, sigma_dev = 5.0, 4.0, 1.5e-3                   # one device's sigma, V
    vgs = 0.5 + rng.normal(0.0, sigma_dev, 40000)
    a = avt.a_vt(avt.pair_differences(vgs), w, l)
    assert a.pairs == 20000
    assert a.sigma_dvgs_mv == pytest.approx(sigma_dev * math.sqrt(2) * 1e3, rel=0.02)
    assert a.avt_mv_um == pytest.approx(sigma_dev * 1e3 * math.sqrt(w * l), rel=0.02)


def test_arithmetic_on_a_small_set():
    d = avt.pair_differences([0.50, 0.51, 0.52, 0.50, 0.49, 0.49])
    assert np.allclose(d, [-0.01, 0.02, 0.0])
    a = avt.a_vt(d, 0.5, 8, min_pairs=3)
    s = float(np.std([-10.0, 20.0, 0.0], ddof=1))
    assert a.sigma_dvgs_mv == pytest.approx(s) and a.avt_mv_um == pytest.approx(s / math.sqrt(2) * 2)


def test_pair_count_just_past_the_limit():
    rng = np.random.default_rng(3)
    d = rng.normal(0, 1e-3, avt.MIN_PAIRS)
    assert avt.a_vt(d, 5, 1).pairs == avt.MIN_PAIRS
    with pytest.raises(avt.AvtError, match="fewer than"):
        avt.a_vt(d[:-1], 5, 1)


def test_unpaired_or_bad_values_fail():
    with pytest.raises(avt.AvtError, match="whole pairs"):
        avt.pair_differences([0.5, 0.51, 0.52])
    with pytest.raises(avt.AvtError):
        avt.pair_differences([0.5, float("nan")])
    with pytest.raises(avt.AvtError):
        avt.a_vt([0.0] * 199 + [float("inf")], 5, 1)


NAMES = ["vgs_n5x1_0", "vgs_n5x1_1"]


def test_printed_values_are_read():
    got = avt.parse_vgs("op done\nvgs_n5x1_0 = 5.1234e-01\nvgs_n5x1_1 = 5.0987e-01\n", NAMES)
    assert got == {"vgs_n5x1_0": 0.51234, "vgs_n5x1_1": 0.50987}


@pytest.mark.parametrize("text,match", [
    ("vgs_n5x1_0 = 5.1234e-01\n", "0 printed values"),                              # missing
    ("vgs_n5x1_0 = 5.1234e-01\nvgs_n5x1_1 = 5.09x7e-01\n", "not a number"),        # garbled
    ("vgs_n5x1_0 = 5.1234e-01\nvgs_n5x1_1 = nan\n", "not a gate-source voltage"),
    ("vgs_n5x1_0 = 5.1234e-01\nvgs_n5x1_1 = -2.0e-01\n", "not a gate-source voltage"),
    ("vgs_n5x1_0 = 5.1e-01\nvgs_n5x1_0 = 5.2e-01\nvgs_n5x1_1 = 5.0e-01\n", "2 printed values"),
])
def test_missing_or_garbled_values_fail(text, match):
    with pytest.raises(avt.AvtError, match=match):
        avt.parse_vgs(text, NAMES)


def test_kit_coefficients():
    kit = avt.kit_coefficients()
    assert kit == {"nfet": pytest.approx(3.356), "pfet": pytest.approx(5.856)}
    with pytest.raises(avt.AvtError):
        avt.kit_coefficients("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03\n")


def test_seeds_repeat_a_run_and_differ_between_runs(tmp_path):
    """The finding the deck rests on: `.option seed` fixes the parse-time draws (small runs)."""
    a = avt.run_seed(21, 1, tmp_path / "a", count=4)
    b = avt.run_seed(21, 1, tmp_path / "b", count=4)
    c = avt.run_seed(22, 1, tmp_path / "c", count=4)
    size = ("nfet", 5.0, 1.0)
    assert a == b
    assert a[size] != c[size]
    assert len(set(a[size])) == 4                        # every instance draws its own


def test_one_kit_constant_read_and_refused():
    assert avt.kit_global("sw_mm_sky130_fd_pr__res_high_po") == pytest.approx(0.0206)
    text = "+ sw_mm_x = 1.5e-03 ;  a comment\n+ sw_mm_y = 2e-3\n+ sw_mm_y = 3e-3\n+ sw_mm_z = abc\n"
    assert avt.kit_global("sw_mm_x", text) == pytest.approx(1.5e-3)
    for name in ("sw_mm_y", "sw_mm_z", "sw_mm_missing"):
        with pytest.raises(avt.AvtError):
            avt.kit_global(name, text)
