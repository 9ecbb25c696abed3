# -----------------------------------------------------------------------------
# test_bands.py    band overlap, span, step and gain
# -----------------------------------------------------------------------------

import math

import pytest

import numpy as np

from alfa_lanes.bands import lock_point, overlap_pct, settled_frequency, span, step


def true_overlap_pct(low, high, low_next, high_next):
    shared = min(high, high_next) - max(low, low_next)
    return shared / max(high - low, high_next - low_next) * 100


# -----------------------------------------------------------------------------
# known answers
# -----------------------------------------------------------------------------

def test_span_of_one_band():
    assert span(500.0, 725.0) == pytest.approx(1.45, rel=1e-12)


def test_step_between_bands():
    assert step(600.0, 690.0) == pytest.approx(1.15, rel=1e-12)
    assert step(690.0, 600.0) == pytest.approx(600 / 690, rel=1e-12)


@pytest.mark.parametrize("first, second", [((500.0, 725.0), (650.0, 950.0)), ((650.0, 950.0), (800.0, 1025.0))])
def test_overlap_of_adjacent_bands(first, second):
    expected = true_overlap_pct(*first, *second)
    assert overlap_pct(*first, *second) == pytest.approx(expected, rel=1e-12)


def test_overlap_against_wider_band_in_both_orders():
    narrow_then_wide = overlap_pct(500.0, 700.0, 650.0, 950.0)
    wide_then_narrow = overlap_pct(500.0, 800.0, 750.0, 950.0)

    assert narrow_then_wide == pytest.approx(50 / 300 * 100, rel=1e-12)
    assert wide_then_narrow == pytest.approx(50 / 300 * 100, rel=1e-12)


def test_gap_between_bands_is_negative():
    assert overlap_pct(500.0, 700.0, 720.0, 920.0) == pytest.approx(-10.0, rel=1e-12)


# -----------------------------------------------------------------------------
# bands out of order
# -----------------------------------------------------------------------------

def test_overlap_with_next_band_below():
    try:
        value = overlap_pct(700.0, 900.0, 500.0, 720.0)
    except ValueError:
        return
    assert value == pytest.approx(true_overlap_pct(700.0, 900.0, 500.0, 720.0), rel=1e-9)


def test_overlap_with_nested_band():
    try:
        value = overlap_pct(600.0, 900.0, 650.0, 800.0)
    except ValueError:
        return
    assert value == pytest.approx(true_overlap_pct(600.0, 900.0, 650.0, 800.0), rel=1e-9)


# -----------------------------------------------------------------------------
# bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(0.0, 700.0), (-500.0, 700.0), (700.0, 500.0), (math.nan, 700.0), (500.0, math.inf)])
def test_bad_band_raises(low, high):
    with pytest.raises(ValueError):
        span(low, high)
    with pytest.raises(ValueError):
        overlap_pct(low, high, 650.0, 950.0)
    with pytest.raises(ValueError):
        overlap_pct(500.0, 725.0, low, high)


def test_zero_width_bands_raise():
    with pytest.raises(ValueError):
        overlap_pct(700.0, 700.0, 700.0, 700.0)


@pytest.mark.parametrize("mid, mid_next", [(0.0, 690.0), (600.0, -690.0), (math.nan, 690.0), (600.0, math.inf)])
def test_bad_step_raises(mid, mid_next):
    with pytest.raises(ValueError):
        step(mid, mid_next)


# -----------------------------------------------------------------------------
# frequency of one window
# -----------------------------------------------------------------------------

def test_settled_frequency_drops_the_first_period():
    edges = np.concatenate(([0.0, 1.3e-9], 1.3e-9 + 1.25e-9 * np.arange(1, 6)))
    assert settled_frequency(edges, 0.0, 10e-9, settle=1, minimum=2) == pytest.approx(800e6, rel=1e-9)


def test_settled_frequency_keeps_the_window():
    edges = 1e-9 * np.arange(20)
    assert settled_frequency(edges, 4.5e-9, 9.5e-9, settle=0, minimum=2) == pytest.approx(1e9, rel=1e-9)
    with pytest.raises(ValueError):
        settled_frequency(edges, 4.5e-9, 6.5e-9, settle=1, minimum=2)


@pytest.mark.parametrize("growth", [1.004, 1 / 1.004])
def test_unsettled_window_raises_in_both_directions(growth):
    edges = np.cumsum(1.25e-9 * growth ** np.arange(8))
    with pytest.raises(ValueError, match="still move"):
        settled_frequency(edges, 0.0, 20e-9, settle=0, minimum=2, spread=0.003)


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, 3e-9, 2e-9, 4e-9], [1e-9, np.nan, 3e-9, 4e-9]])
def test_missing_or_garbled_edges_raise(edges):
    with pytest.raises(ValueError):
        settled_frequency(edges, 0.0, 10e-9, settle=0, minimum=2)


# -----------------------------------------------------------------------------
# lock point
# -----------------------------------------------------------------------------

VOLTAGES = np.array([0.45, 0.6, 0.9, 1.2, 1.35])


def test_lock_point_of_a_straight_band():
    frequencies = 600e6 + 380e6 * (VOLTAGES - 0.45)
    vctrl, slope = lock_point(VOLTAGES, frequencies, 800e6)
    assert vctrl == pytest.approx(0.45 + 200 / 380, rel=1e-9)
    assert slope == pytest.approx(380e6, rel=1e-9)


def test_lock_point_slope_is_local_on_a_curved_band():
    # f = 500 + 500 v - 100 v^2 (MHz): slope 500 - 200 v, so 400 at 0.5 V and 300 at 1 V
    frequencies = 1e6 * (500 + 500 * VOLTAGES - 100 * VOLTAGES ** 2)
    target = 1e6 * (500 + 500 * 1.0 - 100 * 1.0)
    vctrl, slope = lock_point(VOLTAGES, frequencies, target)
    assert vctrl == pytest.approx(1.0, abs=1e-6)
    assert slope == pytest.approx(300e6, rel=1e-6)


def test_lock_point_at_the_window_ends():
    frequencies = 600e6 + 380e6 * (VOLTAGES - 0.45)
    assert lock_point(VOLTAGES, frequencies, frequencies[0])[0] == pytest.approx(0.45)
    assert lock_point(VOLTAGES, frequencies, frequencies[-1])[0] == pytest.approx(1.35)


@pytest.mark.parametrize("target", [500e6, 1000e6])
def test_target_outside_the_band_raises(target):
    with pytest.raises(ValueError, match="outside"):
        lock_point(VOLTAGES, 600e6 + 380e6 * (VOLTAGES - 0.45), target)


def test_falling_band_raises():
    with pytest.raises(ValueError, match="does not rise"):
        lock_point(VOLTAGES, 900e6 - 380e6 * (VOLTAGES - 0.45), 800e6)


@pytest.mark.parametrize("voltages, frequencies", [
    ([0.45, 0.9], [600e6, 750e6]),
    ([0.45, 0.9, 0.6], [600e6, 750e6, 660e6]),
    ([0.45, 0.9, 1.35], [600e6, np.nan, 900e6]),
    ([0.45, 0.9, 1.35], [600e6, 750e6]),
])
def test_garbled_curve_raises(voltages, frequencies):
    with pytest.raises(ValueError):
        lock_point(voltages, frequencies, 700e6)
