# -----------------------------------------------------------------------------
# test_measure.py    edge, frequency and settling measurements
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from alfa_lanes.measure import crossings, divide_ratio, finite_number, frequency_hz, settling_time

FREQUENCY = 1e9
PHASE     = 0.3
STEP      = 3.1e-12


def sine():
    time = np.arange(0, 5e-9, STEP)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * FREQUENCY * time + PHASE)


def exponential(tau=2e-9, delay=1e-9, final=1.2, initial=0.2):
    time = np.linspace(0, delay + 20 * tau, 20001)
    rise = 1 - np.exp(-np.clip(time - delay, 0, None) / tau)
    return time, initial + (final - initial) * rise


# -----------------------------------------------------------------------------
# crossings
# -----------------------------------------------------------------------------

def test_rising_crossings_of_sine():
    cycle = np.arange(1, 6)
    expected = (cycle - PHASE / (2 * np.pi)) / FREQUENCY

    np.testing.assert_allclose(crossings(*sine(), 0.9), expected, rtol=0, atol=0.1e-12)


def test_falling_crossings_of_sine():
    cycle = np.arange(0, 5)
    expected = (cycle + 0.5 - PHASE / (2 * np.pi)) / FREQUENCY

    np.testing.assert_allclose(crossings(*sine(), 0.9, rising=False), expected, rtol=0, atol=0.1e-12)


def test_crossing_level_off_centre():
    time, value = sine()
    level = 0.9 + 0.9 * np.sin(np.pi / 6)
    expected = (np.arange(0, 5) + (np.pi / 6 - PHASE) / (2 * np.pi)) / FREQUENCY

    np.testing.assert_allclose(crossings(time, value, level), expected, rtol=0, atol=0.5e-12)


def test_no_crossing_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="0 rising crossings"):
        crossings(time, np.zeros_like(time), 0.9)
    with pytest.raises(ValueError, match="0 falling crossings"):
        crossings(*sine(), 2.0, rising=False)


def test_no_crossing_allowed_gives_empty():
    time = np.linspace(0, 1e-9, 11)
    assert crossings(time, np.zeros_like(time), 0.9, minimum=0).size == 0


def test_too_few_crossings_raise():
    assert crossings(*sine(), 0.9, minimum=5).size == 5
    with pytest.raises(ValueError, match="5 rising crossings"):
        crossings(*sine(), 0.9, minimum=6)


@pytest.mark.parametrize("minimum", [-1, 1.5, True, np.nan])
def test_bad_minimum_raises(minimum):
    with pytest.raises(ValueError):
        crossings(*sine(), 0.9, minimum=minimum)


@pytest.mark.parametrize("time, value, level", [
    ([], [], 0.9),
    ([0.0], [1.0], 0.9),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.9),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], 0.5),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], np.nan),
    ([0.0, 1.0, 2.0], ["0", "x", "0"], 0.5),
])
def test_crossings_bad_input_raises(time, value, level):
    with pytest.raises(ValueError):
        crossings(time, value, level)


# -----------------------------------------------------------------------------
# frequency_hz
# -----------------------------------------------------------------------------

def test_frequency_of_even_edges():
    edges = 3e-9 + np.arange(101) * 1.25e-9
    assert frequency_hz(edges) == pytest.approx(800e6, rel=1e-12)


def test_frequency_of_sine_edges():
    assert frequency_hz(crossings(*sine(), 0.9)) == pytest.approx(FREQUENCY, rel=1e-6)


@pytest.mark.parametrize("edges", [
    [],
    [1e-9],
    [1e-9, 3e-9, 2e-9],
    [1e-9, 1e-9, 2e-9],
    [1e-9, np.inf],
    [[1e-9, 2e-9], [3e-9, 4e-9]],
])
def test_frequency_bad_edges_raise(edges):
    with pytest.raises(ValueError):
        frequency_hz(edges)


# -----------------------------------------------------------------------------
# settling_time
# -----------------------------------------------------------------------------

def test_settling_of_rising_exponential():
    time, value = exponential()
    expected = np.log(1.0 / 1e-3) * 2e-9

    assert settling_time(time, value, 1.2, 1e-3, start=1e-9) == pytest.approx(expected, rel=1e-3)


def test_settling_of_falling_exponential():
    time, value = exponential(final=0.2, initial=1.2)
    expected = np.log(1.0 / 1e-2) * 2e-9

    assert settling_time(time, value, 0.2, 1e-2, start=1e-9) == pytest.approx(expected, rel=1e-3)


def test_settling_counts_from_start():
    time, value = exponential()
    expected = np.log(1.0 / 1e-3) * 2e-9 + 0.5e-9

    assert settling_time(time, value, 1.2, 1e-3, start=0.5e-9) == pytest.approx(expected, rel=1e-3)


def test_settling_takes_last_exit_of_ringing():
    time = np.linspace(0, 100e-9, 100001)
    value = 1 + np.exp(-time / 10e-9) * np.cos(2 * np.pi * 200e6 * time)
    settled = settling_time(time, value, 1.0, 1e-2)

    assert np.log(100) * 10e-9 - 5e-9 < settled <= np.log(100) * 10e-9
    assert np.all(np.abs(value[time > settled + 1e-12] - 1) <= 1e-2)


def test_settled_from_start_gives_zero():
    time = np.linspace(0, 1e-6, 101)
    assert settling_time(time, np.full_like(time, 0.9), 0.9, 1e-3) == 0.0


def test_settling_needs_the_hold_time():
    time, value = exponential()
    settled = settling_time(time, value, 1.2, 1e-3, start=1e-9)
    inside = time[-1] - 1e-9 - settled

    assert settling_time(time, value, 1.2, 1e-3, start=1e-9, hold=0.9 * inside) == settled
    with pytest.raises(ValueError, match="inside the band"):
        settling_time(time, value, 1.2, 1e-3, start=1e-9, hold=1.1 * inside)


def test_entry_at_the_last_sample_fails_a_hold():
    time = np.linspace(0, 10e-9, 11)
    value = np.where(time < 9.5e-9, 1.0, 0.0)
    with pytest.raises(ValueError, match="inside the band"):
        settling_time(time, value, 0.0, 0.1, hold=1e-9)


@pytest.mark.parametrize("start, tolerance, final", [
    (-1e-9, 1e-3, 1.2),
    (50e-9, 1e-3, 1.2),
    (0.0, 0.0, 1.2),
    (0.0, -1e-3, 1.2),
    (0.0, np.nan, 1.2),
    (0.0, 1e-3, np.nan),
    (True, 1e-3, 1.2),
])
def test_settling_bad_arguments_raise(start, tolerance, final):
    time, value = exponential()
    with pytest.raises(ValueError):
        settling_time(time, value, final, tolerance, start=start)


@pytest.mark.parametrize("hold", [-1e-9, np.nan])
def test_settling_bad_hold_raises(hold):
    time, value = exponential()
    with pytest.raises(ValueError):
        settling_time(time, value, 1.2, 1e-3, hold=hold)


def test_unsettled_waveform_raises():
    time, value = exponential()
    with pytest.raises(ValueError, match="not settled"):
        settling_time(time, value, 1.3, 1e-3)


def test_settling_garbled_waveform_raises():
    time, value = exponential()
    value[500] = np.nan
    with pytest.raises(ValueError):
        settling_time(time, value, 1.2, 1e-3)
    with pytest.raises(ValueError):
        settling_time(time[::-1], value, 1.2, 1e-3)


# -----------------------------------------------------------------------------
# argument checks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("n_div", [2, 16, 16.0, np.int64(12)])
def test_divide_ratio(n_div):
    assert divide_ratio(n_div) == int(n_div)


@pytest.mark.parametrize("n_div", [1, 0, -16, 16.5, np.nan, np.inf, True, "16"])
def test_bad_divide_ratio_raises(n_div):
    with pytest.raises(ValueError):
        divide_ratio(n_div)


@pytest.mark.parametrize("value", [np.nan, np.inf, True, "x"])
def test_finite_number_refuses(value):
    with pytest.raises(ValueError):
        finite_number(value, "value")
