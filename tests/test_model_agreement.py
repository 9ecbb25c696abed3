# -----------------------------------------------------------------------------
# test_model_agreement.py    first peak and model error on phase steps
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from model.agreement import first_peak, model_error_pct, model_response, run_cycles
from model.loop import Loop
from model.params import load_parameters

LINEAR = Path(__file__).parent / "cases" / "model_params_linear.json"


def damped(cycles=60, scale=1.0, decay=20.0, period=50.0):
    k = np.arange(cycles)
    return scale * np.exp(-k / decay) * np.cos(2 * np.pi * k / period)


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
    assert model_error_pct(*pair, 1.0) == pytest.approx(expected, rel=1e-12)
    assert last > first_peak(fast)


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
