# -----------------------------------------------------------------------------
# test_calibration.py    band search and gain trim rules
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from alfa_lanes.calibration import (Calibration, CalibrationError, TrimError, band_search,
                                    calibrate, pump_code, trim_limits, window_count)

# code c for a count difference in (LIMITS[c + 1], LIMITS[c]], written out
# by hand from 200 / (c + 1.5) so that a change of offset or rounding shows
LIMITS = [133, 80, 57, 44, 36, 30, 26, 23]
FLOOR  = 21


class Recorder:
    """A count table that records the bands it was asked for."""

    def __init__(self, table):
        self.table = table
        self.asked = []

    def __call__(self, band):
        self.asked.append(band)
        return self.table[band]


# -----------------------------------------------------------------------------
# window_count
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, n_div, cycles, count", [
    (800e6, 16,  32,  32),
    (800e6, 16, 128, 128),
    (600e6, 12,  32,  32),
    (650e6, 13, 128, 128),
    (799e6, 16,  32,  31),
    (801e6, 16,  32,  32),
    (700e6, 16,  32,  28),
    (700e6, 14,  32,  32),
    (1600e6, 16, 32,  64),
    (400e6, 16,  32,  16),
    (795e6, 16, 128, 127),
    (806.25e6, 16, 128, 129),
])
def test_window_count(frequency, n_div, cycles, count):
    assert window_count(frequency, n_div, cycles) == count


@pytest.mark.parametrize("frequency, n_div, cycles", [
    (0.0, 16, 32),
    (-800e6, 16, 32),
    (math.nan, 16, 32),
    (math.inf, 16, 32),
    (800e6, 0, 32),
    (800e6, 16.5, 32),
    (800e6, 16, 0),
    (800e6, 16, True),
])
def test_window_count_bad_input_raises(frequency, n_div, cycles):
    with pytest.raises(ValueError):
        window_count(frequency, n_div, cycles)


# -----------------------------------------------------------------------------
# band_search
# -----------------------------------------------------------------------------

def test_binary_search_windows():
    counts = Recorder([20, 24, 27, 30, 35, 39, 44, 50])

    assert band_search(counts) == 3
    assert counts.asked[:3] == [4, 2, 3]
    assert set(counts.asked[3:]) == {3, 4}


@pytest.mark.parametrize("table, band", [
    ([20, 24, 27, 30, 35, 39, 44, 50], 3),
    ([20, 24, 27, 29, 33, 39, 44, 50], 4),
    ([20, 24, 27, 31, 34, 39, 44, 50], 3),
    ([20, 24, 27, 32, 36, 39, 44, 50], 3),
    ([20, 24, 27, 28, 32, 39, 44, 50], 4),
    ([10, 12, 14, 16, 18, 20, 30, 33], 7),
    ([10, 12, 14, 16, 18, 20, 30, 35], 6),
    ([31, 35, 38, 41, 44, 47, 50, 53], 0),
    ([28, 33, 38, 41, 44, 47, 50, 53], 1),
])
def test_nearer_band_wins(table, band):
    assert band_search(Recorder(table)) == band


@pytest.mark.parametrize("table, band", [
    ([20, 24, 27, 30, 34, 39, 44, 50], 3),
    ([29, 35, 38, 41, 44, 47, 50, 53], 0),
    ([10, 12, 14, 16, 18, 20, 31, 33], 6),
])
def test_tie_keeps_lower_band(table, band):
    assert band_search(Recorder(table)) == band


@pytest.mark.parametrize("count_4, band, asked", [(32, 4, [4, 6, 5]), (33, 3, [4, 2, 3])])
def test_count_of_32_keeps_the_bit(count_4, band, asked):
    counts = Recorder([20, 24, 27, 31, count_4, 39, 44, 50])

    assert band_search(counts) == band
    assert counts.asked[:3] == asked


def test_count_of_32_at_two_bands_keeps_the_upper():
    assert band_search(Recorder([20, 24, 27, 30, 32, 32, 44, 50])) == 5


def test_every_band_too_fast_keeps_band_0():
    counts = Recorder([40, 44, 48, 52, 56, 60, 64, 68])

    assert band_search(counts) == 0
    assert counts.asked[:3] == [4, 2, 1]
    assert set(counts.asked[3:]) == {0}


def test_band_0_above_32_stays_without_a_comparison():
    # only counts that fall with the band could make band 1 look nearer
    counts = Recorder([36, 34, 48, 52, 56, 60, 64, 68])

    assert band_search(counts) == 0
    assert set(counts.asked[3:]) == {0}


def test_every_band_too_slow_keeps_band_7():
    counts = Recorder([4, 6, 8, 10, 12, 14, 16, 18])

    assert band_search(counts) == 7
    assert counts.asked[:3] == [4, 6, 7]
    assert set(counts.asked[3:]) <= {7}


@pytest.mark.parametrize("bad", [math.nan, -1, 31.5, None, "32", True])
def test_garbled_search_count_raises(bad):
    table = [20, 24, 27, 30, 35, 39, 44, 50]
    table[4] = bad
    with pytest.raises((ValueError, TypeError)):
        band_search(Recorder(table))


def test_search_takes_numpy_counts():
    table = list(np.array([20, 24, 27, 30, 35, 39, 44, 50]))
    assert band_search(Recorder(table)) == 3


# -----------------------------------------------------------------------------
# trim_limits and pump_code
# -----------------------------------------------------------------------------

def test_trim_limits_table():
    assert trim_limits() == (LIMITS, FLOOR)


def test_trim_limits_of_another_product():
    assert trim_limits(100) == ([66, 40, 28, 22, 18, 15, 13, 11], 10)


@pytest.mark.parametrize("code", range(8))
def test_pump_code_at_each_boundary(code):
    low = 100
    assert pump_code(low, low + LIMITS[code]) == code
    if code < 7:
        assert pump_code(low, low + LIMITS[code + 1] + 1) == code
        assert pump_code(low, low + LIMITS[code + 1]) == code + 1


@pytest.mark.parametrize("difference, code", [
    (133, 0), (81, 0), (80, 1), (37, 3), (36, 4), (27, 5), (26, 6), (23, 7), (22, 7)])
def test_pump_code_known_answers(difference, code):
    assert pump_code(110, 110 + difference) == code


@pytest.mark.parametrize("low, high", [
    (110, 110 + 134),
    (110, 110 + FLOOR),
    (110, 110 + 1),
    (128, 128),
    (140, 110),
])
def test_pump_code_outside_table_raises(low, high):
    with pytest.raises(TrimError):
        pump_code(low, high)


def test_pump_code_reads_high_minus_low():
    assert pump_code(100, 130) == 5
    with pytest.raises(TrimError):
        pump_code(130, 100)


@pytest.mark.parametrize("low, high", [(math.nan, 130), (100, -1), (100.5, 130), (None, 130)])
def test_pump_code_garbled_counts_raise(low, high):
    with pytest.raises((ValueError, TypeError)):
        pump_code(low, high)


# -----------------------------------------------------------------------------
# calibrate
# -----------------------------------------------------------------------------

SEARCH = [20, 24, 27, 30, 35, 39, 44, 50]


def trims(**bands):
    """Trim counts by band, named b0 to b7; the search above picks band 3."""
    return Recorder({int(name[1:]): counts for name, counts in bands.items()})


def test_bracketed_target_trims_in_place():
    trim = trims(b3=(110, 140))

    assert calibrate(Recorder(SEARCH), trim) == Calibration(3, 5, 110, 140, 3, False)
    assert trim.asked == [3]


@pytest.mark.parametrize("low, high, code", [(128, 158, 5), (98, 128, 5), (100, 168, 1)])
def test_target_on_a_trim_count_is_bracketed(low, high, code):
    trim = trims(b3=(low, high))

    assert calibrate(Recorder(SEARCH), trim) == Calibration(3, code, low, high, 3, False)
    assert trim.asked == [3]


def test_slow_high_tap_moves_up_one_band():
    trim = trims(b3=(100, 125), b4=(120, 150))

    assert calibrate(Recorder(SEARCH), trim) == Calibration(4, 5, 120, 150, 3, True)
    assert trim.asked == [3, 4]


def test_fast_low_tap_moves_down_one_band():
    trim = trims(b3=(130, 160), b2=(105, 135))

    assert calibrate(Recorder(SEARCH), trim) == Calibration(2, 5, 105, 135, 3, True)
    assert trim.asked == [3, 2]


def test_band_moves_only_once():
    trim = trims(b3=(100, 125), b4=(101, 126), b5=(120, 150))

    with pytest.raises(CalibrationError):
        calibrate(Recorder(SEARCH), trim)
    assert trim.asked == [3, 4]


def test_moved_band_overshooting_raises():
    trim = trims(b3=(100, 125), b4=(130, 160), b2=(110, 140))

    with pytest.raises(CalibrationError):
        calibrate(Recorder(SEARCH), trim)
    assert trim.asked == [3, 4]


def test_band_7_cannot_move_up():
    trim = trims(b7=(90, 120))

    with pytest.raises(CalibrationError):
        calibrate(Recorder([4, 6, 8, 10, 12, 14, 16, 18]), trim)
    assert trim.asked == [7]


def test_band_0_cannot_move_down():
    trim = trims(b0=(140, 170))

    with pytest.raises(CalibrationError):
        calibrate(Recorder([40, 44, 48, 52, 56, 60, 64, 68]), trim)
    assert trim.asked == [0]


def test_band_0_moves_up_and_band_7_moves_down():
    up = trims(b0=(90, 120), b1=(115, 145))
    down = trims(b7=(135, 165), b6=(110, 140))

    assert calibrate(Recorder([40, 44, 48, 52, 56, 60, 64, 68]), up) == Calibration(1, 5, 115, 145, 0, True)
    assert calibrate(Recorder([4, 6, 8, 10, 12, 14, 16, 18]), down) == Calibration(6, 5, 110, 140, 7, True)


@pytest.mark.parametrize("counts", [(60, 200), (120, 141), (128, 128)])
def test_trim_error_after_a_bracketed_trim(counts):
    with pytest.raises(TrimError):
        calibrate(Recorder(SEARCH), trims(b3=counts))


@pytest.mark.parametrize("counts", [(100, 100), (140, 140), (130, 110), (120, 110)])
def test_dead_or_inverted_gain_raises_trim_error_before_a_band_move(counts):
    trim = trims(b3=counts, b2=(105, 135), b4=(120, 150))

    with pytest.raises(TrimError):
        calibrate(Recorder(SEARCH), trim)
    assert trim.asked == [3]


def test_dead_gain_in_the_moved_band_raises_trim_error():
    trim = trims(b3=(100, 125), b4=(126, 126))

    with pytest.raises(TrimError):
        calibrate(Recorder(SEARCH), trim)
    assert trim.asked == [3, 4]


def test_trim_error_after_a_band_move():
    with pytest.raises(TrimError):
        calibrate(Recorder(SEARCH), trims(b3=(100, 125), b4=(120, 141)))


@pytest.mark.parametrize("counts", [(math.nan, 140), (110, None), (110.5, 140)])
def test_garbled_trim_counts_raise(counts):
    with pytest.raises((ValueError, TypeError)):
        calibrate(Recorder(SEARCH), trims(b3=counts))


def test_missing_trim_count_raises():
    with pytest.raises((ValueError, TypeError)):
        calibrate(Recorder(SEARCH), trims(b3=(110,)))
