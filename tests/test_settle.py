"""Settling time of the power-up study: band edges, traces that never settle, bad input."""
import math

import pytest

from douprim.measure.settle import SettleError, settle_time

T = [0.0, 1.0, 2.0, 3.0, 4.0]


def test_settles_after_the_last_sample_outside_the_band():
    assert settle_time(T, [0, 0.5, 0.9, 0.995, 1.0], 1.0, band=0.02) == 3.0
    assert settle_time(T, [0, 0.5, 0.9, 0.995, 1.0], 1.0, band=0.02, start=1.0) == 2.0


def test_just_inside_and_just_past_the_band():
    assert settle_time(T, [1.0, 1.0, 1.0, 1.0, 1.0199], 1.0) == 0.0
    assert settle_time(T, [1.0, 1.0, 1.0, 1.0, 1.0201], 1.0) is None


def test_a_late_excursion_counts_in_either_order():
    # the latest sample outside decides, wherever the larger excursion lies
    assert settle_time(T, [0.5, 1.0, 0.9, 1.0, 1.0], 1.0) == 3.0
    assert settle_time(T, [0.9, 1.0, 0.5, 1.0, 1.0], 1.0) == 3.0


def test_negative_reference_uses_its_magnitude():
    assert settle_time(T, [0, -0.5, -1.0, -1.0, -1.0], -1.0) == 2.0


@pytest.mark.parametrize("t, x, ref, message", [
    ([], [], 1.0, "non-empty"),
    (T, [1.0, 1.0], 1.0, "equal"),
    (T, [1.0, math.nan, 1.0, 1.0, 1.0], 1.0, "finite"),
    (T, [1.0] * 5, math.inf, "finite"),
    ([0.0, 2.0, 1.0, 3.0, 4.0], [1.0] * 5, 1.0, "goes back"),
    (T, [1.0] * 5, 0.0, "zero reference"),
])
def test_garbled_input_fails(t, x, ref, message):
    with pytest.raises(SettleError, match=message):
        settle_time(t, x, ref)


def test_start_after_the_trace_fails():
    with pytest.raises(SettleError, match="ends before"):
        settle_time(T, [1.0] * 5, 1.0, start=5.0)
