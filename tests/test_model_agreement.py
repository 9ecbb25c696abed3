# -----------------------------------------------------------------------------
# test_model_agreement.py    first peak and model error on phase steps
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from model.agreement import (first_peak, gap_pct, model_error_parts, model_error_pct, model_response, peak,
                             run_cycles, time_error_pct, zero_crossing)
from model.loop import Loop
from model.params import load_parameters

LINEAR = Path(__file__).parent / "cases" / "model_params_linear.json"


def damped(cycles=60, scale=1.0, decay=20.0, period=50.0):
    k = np.arange(cycles)
    return scale * np.exp(-k / decay) * np.cos(2 * np.pi * k / period)


def type_two(time, natural=0.0857, damping=0.7):
    """Phase error of a continuous type-II loop after a unit phase step, s^2 / (s^2 + 2 z w s + w^2),
    with NATURAL in radians a reference period."""
    ringing = natural * np.sqrt(1 - damping ** 2)
    return np.exp(-damping * natural * time) * (np.cos(ringing * time)
                                                 - damping / np.sqrt(1 - damping ** 2) * np.sin(ringing * time))


def edges(natural=0.0857, cycles=40):
    return type_two(np.arange(cycles, dtype=float), natural)


def higher_peak(response, scale):
    """RESPONSE with every sample past its first zero crossing SCALE times larger."""
    result = response.copy()
    after = np.flatnonzero(np.sign(result) != np.sign(result[0]))[0]
    result[after:] *= scale
    return result


# -----------------------------------------------------------------------------
# known answers
# -----------------------------------------------------------------------------

def test_first_peak_of_a_damped_cosine():
    # the cosine crosses zero at 12.5 and the envelope pulls the minimum a
    # little before the half period, 25
    peak = first_peak(damped())
    values = damped()
    assert 12 < peak < 25
    assert values[peak] == values[13:40].min()


def test_first_peak_of_a_negative_step():
    assert first_peak(-damped()) == first_peak(damped())


def test_equal_responses_agree():
    assert model_error_pct(damped(), damped(), 1.0) == 0


def test_gain_error_reads_as_its_size():
    # 10 % too large from the start: the largest gap is the first sample
    assert model_error_pct(damped(scale=1.1), damped(), 1.0) == pytest.approx(10, rel=1e-9)


def test_swapped_sign_reads_as_twice_the_step():
    assert model_error_pct(-damped(), damped(), 1.0) == pytest.approx(200, rel=1e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_later_first_peak_sets_the_span_in_both_orders(order):
    slow, fast = damped(period=80), damped(period=40)
    pair = (slow, fast) if order == 0 else (fast, slow)
    last = first_peak(slow)
    expected = 100 * np.max(np.abs(slow[:last + 1] - fast[:last + 1]))
    assert gap_pct(*pair, 1.0) == pytest.approx(expected, rel=1e-12)
    assert model_error_parts(*pair, 1.0)["gap"] == pytest.approx(expected, rel=1e-12)
    assert last > first_peak(fast)


# -----------------------------------------------------------------------------
# peak and zero crossing of a type-II response
# -----------------------------------------------------------------------------

def test_zero_crossing_of_a_type_two_response():
    # cos(wd t) = z / sqrt(1 - z^2) sin(wd t) at wd t = atan(sqrt(1 - z^2) / z)
    ringing = 0.0857 * np.sqrt(1 - 0.49)
    expected = np.arctan(np.sqrt(1 - 0.49) / 0.7) / ringing
    assert 12 < expected < 14
    assert zero_crossing(edges()) == pytest.approx(expected, abs=0.02)


def test_peak_of_a_type_two_response():
    fine = np.linspace(0, 40, 400001)
    dense = type_two(fine)
    expected_time, expected_height = fine[np.argmin(dense)], dense.min()
    time, height = peak(edges())
    assert time == pytest.approx(expected_time, abs=0.1)
    assert height == pytest.approx(expected_height, rel=2e-3)
    assert -0.3 < height < -0.1


def test_peak_sits_between_samples():
    # a parabola sampled off its top reads the top
    values = np.r_[1.0, -0.5, -(1 - (np.arange(2, 8) - 4.3) ** 2 / 20), 0.5]
    time, height = peak(values)
    assert time == pytest.approx(4.3, abs=1e-9)
    assert height == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("pair", [(1.0, 1.25), (1.25, 1.0), (8.0, 10.0), (10.0, 8.0)])
def test_time_error_reads_the_same_either_way(pair):
    assert time_error_pct(*pair) == pytest.approx(25, rel=1e-12)


@pytest.mark.parametrize("bad", [(0.0, 1.0), (1.0, -2.0), (np.nan, 1.0)])
def test_time_error_refuses_a_time_that_is_not_positive(bad):
    with pytest.raises(ValueError):
        time_error_pct(*bad)


# -----------------------------------------------------------------------------
# the agreement's limit of 20 %
# -----------------------------------------------------------------------------

def test_same_response_passes():
    parts = model_error_parts(edges(), edges(), 1.0)
    assert max(parts.values()) == 0
    assert model_error_pct(edges(), edges(), 1.0) == 0


@pytest.mark.parametrize("order", [0, 1])
def test_natural_frequency_off_by_a_quarter_fails_in_both_orders(order):
    right, fast = edges(), edges(natural=0.0857 * 1.25)
    pair = (right, fast) if order == 0 else (fast, right)
    parts = model_error_parts(*pair, 1.0)
    assert parts["zero_time"] == pytest.approx(25, abs=0.5)
    assert parts["peak_time"] == pytest.approx(25, abs=1.5)
    assert parts["gap"] < 20
    assert model_error_pct(*pair, 1.0) > 20


@pytest.mark.parametrize("order", [0, 1])
def test_natural_frequency_off_by_a_tenth_passes_in_both_orders(order):
    right, slow = edges(), edges(natural=0.0857 / 1.1)
    pair = (right, slow) if order == 0 else (slow, right)
    parts = model_error_parts(*pair, 1.0)
    assert parts["zero_time"] == pytest.approx(10, abs=0.5)
    assert parts["peak_time"] == pytest.approx(10, abs=1.5)
    assert model_error_pct(*pair, 1.0) < 20


def test_higher_model_peak_fails():
    right = edges()
    parts = model_error_parts(right, higher_peak(right, 1.28), 1.0)
    assert parts["peak_height"] == pytest.approx(28, rel=1e-6)
    assert parts["gap"] < 20
    assert parts["peak_time"] == pytest.approx(0, abs=1e-9)
    assert model_error_pct(right, higher_peak(right, 1.28), 1.0) > 20


def test_higher_transistor_peak_fails():
    # against the transistors' height: 0.28 / 1.28
    right = edges()
    parts = model_error_parts(higher_peak(right, 1.28), right, 1.0)
    assert parts["peak_height"] == pytest.approx(100 * 0.28 / 1.28, rel=1e-6)
    assert model_error_pct(higher_peak(right, 1.28), right, 1.0) > 20


def test_peak_a_tenth_higher_passes():
    right = edges()
    assert model_error_pct(right, higher_peak(right, 1.1), 1.0) == pytest.approx(10, rel=1e-6)


def test_run_holds_the_edge_after_a_later_peak():
    # a model peak at edge 24 allows a transistor peak at 27 and reads edge 28
    assert run_cycles(24) == 29
    assert run_cycles(27) == 33
    assert run_cycles(24, spare=1.0) == 26


@pytest.mark.parametrize("bad", [0, -3, 2.5, True])
def test_run_cycles_refuse_a_bad_peak(bad):
    with pytest.raises(ValueError):
        run_cycles(bad)


def test_step_scales_the_percentage():
    assert model_error_pct(damped(scale=2.2), damped(scale=2.0), 2.0) == pytest.approx(10, rel=1e-9)


# -----------------------------------------------------------------------------
# inputs that must fail
# -----------------------------------------------------------------------------

def test_run_that_ends_before_the_peak_fails():
    with pytest.raises(ValueError):
        model_error_pct(damped(cycles=20), damped(), 1.0)


def test_response_that_never_crosses_fails():
    with pytest.raises(ValueError):
        first_peak(np.exp(-np.arange(40) / 5))


@pytest.mark.parametrize("bad", [[], [1.0, np.nan, 0.5, -0.2, 0.1], [0.0, 0.5, -0.5, 0.2], "garbled"])
def test_garbled_responses_fail(bad):
    with pytest.raises(ValueError):
        model_error_pct(bad, damped(), 1.0)


@pytest.mark.parametrize("bad", [np.r_[1.0, 0.5, np.nan, -0.3, -0.1], np.r_[1.0, -0.5], edges(cycles=14),
                                 np.exp(-np.arange(40) / 5), edges(cycles=22), np.r_[0.0, edges()[1:]]])
def test_garbled_or_short_responses_fail_every_part(bad):
    # NaN, too short, no zero crossing inside, no zero crossing at all, no peak, no step
    assert np.all(np.isfinite(edges()))
    with pytest.raises(ValueError):
        model_error_parts(bad, edges(), 1.0)
    with pytest.raises(ValueError):
        model_error_parts(edges(), bad, 1.0)


def test_zero_step_fails():
    with pytest.raises(ValueError):
        model_error_pct(damped(), damped(), 0.0)


# -----------------------------------------------------------------------------
# the plant started in lock
# -----------------------------------------------------------------------------

def test_plant_step_matches_the_sampled_loop():
    parameters = load_parameters(LINEAR)
    vctrl = parameters.lock_voltage(3, 750e6)
    response = model_response(parameters, 3, 1, vctrl, 400e-12, 50) / 400e-12
    assert np.max(np.abs(response - Loop(parameters, 3, 15, 1).phase_step(50))) < 0.02


def test_fast_ring_pulls_fdiv_early():
    parameters = load_parameters(LINEAR)
    vctrl = parameters.lock_voltage(3, 750e6)
    locked = model_response(parameters, 3, 1, vctrl, 400e-12, 10)
    fast = model_response(parameters, 3, 1, vctrl, 400e-12, 10, frequency_hz=750e6 * 1.001)
    # 0.1 % fast gains 20 ps a reference period
    assert locked[1] - fast[1] == pytest.approx(20e-12, rel=0.1)
    assert np.all(fast[1:] < locked[1:])


def test_start_before_the_reference_fails():
    parameters = load_parameters(LINEAR)
    with pytest.raises(ValueError):
        model_response(parameters, 3, 1, 0.9, -100e-12, 10)
