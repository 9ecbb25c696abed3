# -----------------------------------------------------------------------------
# test_pump.py    charge per reference cycle and pump wake time
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from alfa_lanes.pump import (cycle_bounds, cycle_charges, idle_fraction, pump_current,
                             settled_charge, wake_time, worst_magnitude)

PERIOD  = 20e-9
CURRENT = 10e-6
WIDTH   = 1e-9
STEP    = 10e-12


def pulse_train(amplitudes):
    """A 1 ns trapezoid pulse of each amplitude near the start of each reference cycle."""
    time = np.arange(round((len(amplitudes) + 1) * PERIOD / STEP)) * STEP
    current = np.zeros_like(time)
    for cycle, amplitude in enumerate(amplitudes):
        start = (cycle + 0.5) * PERIOD
        corners = [start, start + STEP, start + WIDTH, start + WIDTH + STEP]
        current += np.interp(time, corners, [0, amplitude, amplitude, 0])
    edges = (np.arange(len(amplitudes) + 1) + 0.5) * PERIOD
    return time, current, edges


# -----------------------------------------------------------------------------
# cycle_bounds and cycle_charges
# -----------------------------------------------------------------------------

def test_bounds_lie_halfway_between_edges():
    np.testing.assert_allclose(cycle_bounds([0, 10e-9, 20e-9, 30e-9]), [5e-9, 15e-9, 25e-9])


def test_bounds_need_three_edges():
    with pytest.raises(ValueError):
        cycle_bounds([0, 10e-9])


def test_charge_of_each_pulse():
    time, current, edges = pulse_train([CURRENT, -CURRENT, 2 * CURRENT, 0])
    bounds = np.append(edges[:-1] - PERIOD / 2, edges[-1] - PERIOD / 2)

    charges = cycle_charges(time, current, bounds)

    np.testing.assert_allclose(charges, [10e-15, -10e-15, 20e-15, 0], rtol=0, atol=0.1e-15)


def test_bounds_outside_the_waveform_fail():
    time, current, _ = pulse_train([CURRENT] * 3)
    with pytest.raises(ValueError):
        cycle_charges(time, current, [0, 10e-9, time[-1] + 1e-9])


@pytest.mark.parametrize("bad", ["nan", "short", "empty"])
def test_garbled_current_fails(bad):
    time, current, _ = pulse_train([CURRENT] * 3)
    if bad == "nan":
        current[100] = np.nan
    elif bad == "short":
        current = current[:-1]
    else:
        time, current = np.array([]), np.array([])
    with pytest.raises(ValueError):
        cycle_charges(time, current, [5e-9, 25e-9, 45e-9])


# -----------------------------------------------------------------------------
# settled_charge
# -----------------------------------------------------------------------------

def test_settled_charge_skips_the_first_windows():
    assert settled_charge([0, 5e-15, 10e-15, 10e-15, 10e-15], skip=2, spread=0.02) == pytest.approx(10e-15)


def test_a_drifting_reference_fails():
    with pytest.raises(ValueError):
        settled_charge([10e-15, 10.5e-15, 11e-15, 11.5e-15], skip=0, spread=0.02)


def test_settled_charge_needs_two_windows():
    with pytest.raises(ValueError):
        settled_charge([1e-15, 2e-15, 3e-15], skip=2)


# -----------------------------------------------------------------------------
# wake_time and idle_fraction
# -----------------------------------------------------------------------------

BOUNDS = np.arange(9) * PERIOD


def test_wake_ends_with_the_first_good_window():
    charges = [0, 0, 0, 10e-15, 10e-15, 10e-15, 10e-15, 10e-15]
    enable = 3.6 * PERIOD

    assert wake_time(BOUNDS, charges, 10e-15, enable) == pytest.approx(0.4 * PERIOD)


def test_slow_wake_counts_every_short_window():
    charges = [0, 0, 0, 2e-15, 5e-15, 9.5e-15, 10e-15, 10e-15]
    enable = 3.6 * PERIOD

    assert wake_time(BOUNDS, charges, 10e-15, enable) == pytest.approx(2.4 * PERIOD)


def test_wake_of_a_down_pump_uses_the_magnitude():
    charges = [0, 0, 0, -5e-15, -9.5e-15, -10e-15, -10e-15, -10e-15]

    assert wake_time(BOUNDS, charges, -10e-15, 3.6 * PERIOD) == pytest.approx(1.4 * PERIOD)


def test_a_pump_that_never_settles_fails():
    charges = [0, 0, 0, 2e-15, 4e-15, 6e-15, 8e-15, 8.9e-15]
    with pytest.raises(ValueError):
        wake_time(BOUNDS, charges, 10e-15, 3.6 * PERIOD)


def test_a_run_ending_as_the_pump_comes_in_fails():
    charges = [0, 0, 0, 0, 0, 0, 10e-15, 10e-15]
    with pytest.raises(ValueError):
        wake_time(BOUNDS, charges, 10e-15, 3.6 * PERIOD)


def test_idle_charge_before_enable():
    charges = [0.2e-15, -0.5e-15, 0, 10e-15, 10e-15, 10e-15, 10e-15, 10e-15]

    assert idle_fraction(BOUNDS, charges, 10e-15, 3.6 * PERIOD) == pytest.approx(0.05)


def test_idle_charge_needs_a_window_before_enable():
    with pytest.raises(ValueError):
        idle_fraction(BOUNDS, [10e-15] * 8, 10e-15, 0.5 * PERIOD)


# -----------------------------------------------------------------------------
# worst_magnitude and pump_current
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.1e-15, -0.3e-15, 0.2e-15], [-0.3e-15, 0.2e-15, 0.1e-15]])
def test_worst_magnitude_in_either_order(values):
    assert worst_magnitude(values) == pytest.approx(0.3e-15)


@pytest.mark.parametrize("values", [[], [0.1e-15, np.nan]])
def test_worst_magnitude_of_bad_values_fails(values):
    with pytest.raises(ValueError):
        worst_magnitude(values)


def test_pump_current_from_two_phase_errors():
    assert pump_current(4.05e-15, 0.05e-15, 1e-9) == pytest.approx(4e-6)
    assert pump_current(4.5e-15, -3.5e-15, 2e-9) == pytest.approx(4e-6)


def test_swapped_charges_fail():
    with pytest.raises(ValueError):
        pump_current(-3.5e-15, 4.5e-15, 1e-9)
