# -----------------------------------------------------------------------------
# test_model_waves.py    block-run measurements on made-up waveforms
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from model.waves import (cycle_charge, divider_delay, hold_frequencies, reset_pulse, settling_time, start_time,
                         step_times, tuning_lag)


def train(frequency, start, stop):
    return np.arange(start, stop, 1 / frequency)


def pulses(time, starts, width):
    return np.where(np.any([(time >= s) & (time < s + width) for s in starts], axis=0), 1.8, 0.0)


# -----------------------------------------------------------------------------
# oscillator holds and start
# -----------------------------------------------------------------------------

def test_hold_frequencies_known_answer():
    edges = np.concatenate([train(600e6, 1e-9, 20e-9), train(800e6, 20.1e-9, 40e-9)])
    frequencies = hold_frequencies(edges, [0, 20e-9], [20e-9, 40e-9])
    assert frequencies == pytest.approx([600e6, 800e6], rel=1e-9)


def test_hold_takes_the_end_not_the_start():
    # a ring still slow at the start of the hold, settled at its end
    periods = np.r_[np.full(5, 2e-9), np.full(6, 1.25e-9)]
    edges = np.cumsum(periods)
    assert hold_frequencies(edges, [0], [edges[-1]])[0] == pytest.approx(800e6, rel=1e-9)


def test_hold_with_too_few_edges_fails():
    with pytest.raises(ValueError):
        hold_frequencies(train(100e6, 1e-9, 20e-9), [0, 10e-9], [10e-9, 12e-9])


def test_start_time_known_answer():
    # slow periods of 3 ns, then 1.25 ns from 10 ns on
    edges = np.r_[4e-9, 7e-9, 10e-9, 10e-9 + np.arange(1, 12) * 1.25e-9]
    assert start_time(edges, 0.5e-9, 30e-9, 800e6) == pytest.approx(9.5e-9, rel=1e-9)


def test_start_time_of_a_ring_that_never_settles_fails():
    edges = np.cumsum(np.linspace(3e-9, 1.3e-9, 12))
    with pytest.raises(ValueError):
        start_time(edges, 0.0, edges[-1], 1 / 1.25e-9)


# -----------------------------------------------------------------------------
# tap settling
# -----------------------------------------------------------------------------

def test_settling_of_an_exponential():
    time = np.linspace(0, 1e-6, 20001)
    value = 0.6 + 0.3 * (1 - np.exp(-np.clip(time - 0.2e-6, 0, None) / 20e-9))
    # 1 % of the step after ln(100) time constants
    assert settling_time(time, value, 0.2e-6, 1e-6, 0.9) == pytest.approx(np.log(100) * 20e-9, rel=0.01)


@pytest.mark.parametrize("direction", [1, -1])
def test_settling_in_both_directions(direction):
    time = np.linspace(0, 1e-6, 20001)
    value = 0.9 + direction * 0.3 * (1 - np.exp(-np.clip(time - 0.2e-6, 0, None) / 10e-9))
    assert settling_time(time, value, 0.2e-6, 1e-6, 0.9 + direction * 0.3) == pytest.approx(46e-9, rel=0.01)


def test_settling_to_the_wrong_tap_fails():
    time = np.linspace(0, 1e-6, 2001)
    value = 0.6 + 0.3 * (time > 0.2e-6)
    with pytest.raises(ValueError):
        settling_time(time, value, 0.2e-6, 1e-6, 1.2)


# -----------------------------------------------------------------------------
# PFD and divider
# -----------------------------------------------------------------------------

def test_reset_pulse_known_answer():
    time = np.arange(0, 40e-9, 1e-12)
    up = pulses(time, [2e-9, 22e-9], 250e-12)
    down = pulses(time, [2.03e-9, 22.03e-9], 220e-12)
    assert reset_pulse(time, up, down, 0.9) == pytest.approx(220e-12, abs=2e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_reset_pulse_in_both_orders(swap):
    time = np.arange(0, 40e-9, 1e-12)
    early = pulses(time, [22e-9], 300e-12)
    late = pulses(time, [22.1e-9], 200e-12)
    first, second = (late, early) if swap else (early, late)
    assert reset_pulse(time, first, second, 0.9) == pytest.approx(200e-12, abs=2e-12)


def test_no_overlap_fails():
    time = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(ValueError):
        reset_pulse(time, pulses(time, [22e-9], 100e-12), pulses(time, [23e-9], 100e-12), 0.9)


def test_divider_delay_known_answer():
    clocks = np.arange(0, 80e-9, 1.25e-9)
    fdiv = clocks[[3, 18, 33, 48]] + 400e-12
    assert divider_delay(clocks, fdiv, 15) == pytest.approx(400e-12, rel=1e-9)


def test_divider_miscount_fails():
    clocks = np.arange(0, 80e-9, 1.25e-9)
    with pytest.raises(ValueError):
        divider_delay(clocks, clocks[[3, 18, 34]] + 400e-12, 15)
    with pytest.raises(ValueError):
        divider_delay(clocks, clocks[[18]] + 400e-12, 15)


def test_cycle_charge_known_answer():
    time = np.linspace(0, 20e-9, 2001)
    current = np.where((time > 5e-9) & (time < 5.2e-9), 10e-6, 0.0) - 1e-9
    # a 200 ps pulse of 10 uA and a 1 nA leak over 10 ns
    assert cycle_charge(time, current, 2e-9, 12e-9) == pytest.approx(2e-15 - 1e-17, rel=0.02)


def test_cycle_charge_outside_the_wave_fails():
    time = np.linspace(0, 20e-9, 201)
    with pytest.raises(ValueError):
        cycle_charge(time, np.zeros_like(time), 15e-9, 25e-9)


# -----------------------------------------------------------------------------
# tuning path step
# -----------------------------------------------------------------------------

def lagged_edges(lag, delay=0.0, before=800e6, after=804e6, step=40e-9, stop=100e-9):
    """Ring edges for a frequency step at STEP that arrives DELAY late through one pole at LAG."""
    time = np.linspace(0, stop, 2_000_001)
    late = np.clip(time - step - delay, 0, None)
    phase = before * time + (after - before) * (late - lag * (1 - np.exp(-late / lag)))
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


@pytest.mark.parametrize("lag, delay", [(7e-9, 0.0), (4e-9, 3e-9), (12e-9, 0.0)])
def test_tuning_lag_is_the_delay_plus_the_pole(lag, delay):
    # the after window starts ten lags on, where the pole has settled
    edges = lagged_edges(lag, delay, stop=200e-9)
    measured, before, after = tuning_lag(edges, 40e-9, (20e-9, 40e-9), (40e-9 + delay + 10 * lag, 200e-9))
    assert measured == pytest.approx(lag + delay, rel=2e-3)
    assert before == pytest.approx(800e6, rel=1e-7)
    assert after == pytest.approx(804e6, rel=1e-7)


def test_tuning_lag_of_a_falling_step():
    edges = lagged_edges(7e-9, before=804e6, after=800e6, stop=160e-9)
    assert tuning_lag(edges, 40e-9, (20e-9, 40e-9), (110e-9, 160e-9))[0] == pytest.approx(7e-9, rel=2e-3)


def test_step_times_of_one_pole():
    # ln 2 and ln 10 times the lag, read between period midpoints
    edges = lagged_edges(7e-9)
    half, most = step_times(edges, 40e-9, 800e6, 804e6)
    assert half == pytest.approx(7e-9 * np.log(2), abs=0.1e-9)
    assert most == pytest.approx(7e-9 * np.log(10), abs=0.1e-9)


@pytest.mark.parametrize("windows", [((20e-9, 45e-9), (70e-9, 100e-9)), ((70e-9, 100e-9), (20e-9, 40e-9)),
                                     ((20e-9, 40e-9), (99e-9, 100e-9))])
def test_tuning_lag_refuses_bad_windows(windows):
    with pytest.raises(ValueError):
        tuning_lag(lagged_edges(7e-9), 40e-9, *windows)


def test_tuning_lag_refuses_a_ring_that_does_not_move():
    with pytest.raises(ValueError):
        tuning_lag(train(800e6, 1e-9, 100e-9), 40e-9, (20e-9, 40e-9), (70e-9, 100e-9))


def test_tuning_lag_refuses_garbled_edges():
    edges = lagged_edges(7e-9)
    edges[50] = np.nan
    with pytest.raises(ValueError):
        tuning_lag(edges, 40e-9, (20e-9, 40e-9), (70e-9, 100e-9))


def test_step_times_refuse_a_step_never_reached():
    with pytest.raises(ValueError):
        step_times(lagged_edges(7e-9), 40e-9, 800e6, 810e6)
