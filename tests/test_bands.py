# -----------------------------------------------------------------------------
# test_bands.py    band overlap, span, step and gain
# -----------------------------------------------------------------------------

import math

import pytest

from alfa_lanes.bands import gain, overlap_pct, span, step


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


def test_gain_over_window():
    assert gain(600.0, 897.0, 0.45, 1.35) == pytest.approx(330.0, rel=1e-12)
    assert gain(897.0, 600.0, 0.45, 1.35) == pytest.approx(-330.0, rel=1e-12)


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


@pytest.mark.parametrize("arguments", [(600.0, 897.0, 1.35, 0.45), (600.0, 897.0, 0.9, 0.9), (math.nan, 897.0, 0.45, 1.35)])
def test_bad_gain_raises(arguments):
    with pytest.raises(ValueError):
        gain(*arguments)
