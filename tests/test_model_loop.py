# -----------------------------------------------------------------------------
# test_model_loop.py    bandwidth, margin and transfers of the loop model
# -----------------------------------------------------------------------------

import copy
import json
import math
from pathlib import Path

import control as ct
import numpy as np
import pytest

from model.loop import PERIOD, Loop, closed_loop_bandwidth, phase_margin_deg, response
from model.params import load_parameters, parameters_from_table

LINEAR = Path(__file__).parent / "cases" / "model_params_linear.json"


def second_order(natural_hz, damping):
    omega = 2 * math.pi * natural_hz
    return ct.tf([omega ** 2], [1, 2 * damping * omega, 0])


def second_order_bandwidth(natural_hz, damping):
    z2 = damping ** 2
    return natural_hz * math.sqrt(1 - 2 * z2 + math.sqrt(4 * z2 ** 2 - 4 * z2 + 2))


def second_order_margin(damping):
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


# -----------------------------------------------------------------------------
# known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("damping", [0.4, 0.707, 1.0])
def test_continuous_second_order(damping):
    open_loop = second_order(1e6, damping)
    bandwidth = closed_loop_bandwidth(ct.feedback(open_loop, 1))
    margin, _ = phase_margin_deg(open_loop)
    assert bandwidth == pytest.approx(second_order_bandwidth(1e6, damping), rel=1e-3)
    assert margin == pytest.approx(second_order_margin(damping), abs=0.05)


def test_finely_sampled_second_order():
    open_loop = ct.sample_system(second_order(1e6, 0.5), 1e-10, method="zoh")
    bandwidth = closed_loop_bandwidth(ct.feedback(open_loop, 1))
    margin, _ = phase_margin_deg(open_loop)
    assert bandwidth == pytest.approx(second_order_bandwidth(1e6, 0.5), rel=0.01)
    assert margin == pytest.approx(second_order_margin(0.5), abs=0.5)


@pytest.mark.filterwarnings("ignore:divide by zero", "ignore:invalid value")
def test_first_order_discrete_loop_by_hand():
    # L(z) = K / (z - 1): |e^jwT - (1 - K)|^2 = 2 K^2 at the -3 dB point, and
    # 2 sin(wT / 2) = K at the crossover, where the phase is -(90 + wT / 2) degrees.
    gain = 0.1
    open_loop = ct.tf([gain], [1, -1], PERIOD)
    cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
    expected_bandwidth = math.acos(cosine) / (2 * math.pi * PERIOD)
    crossover = 2 * math.asin(gain / 2)
    expected_margin = 90 - math.degrees(crossover) / 2

    bandwidth = closed_loop_bandwidth(ct.feedback(open_loop, 1))
    margin, frequency = phase_margin_deg(open_loop)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=1e-4)
    assert bandwidth == pytest.approx(839.2e3, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.01)
    assert frequency == pytest.approx(crossover / (2 * math.pi * PERIOD), rel=1e-3)


def test_bandwidth_scales_with_loop_gain():
    slow = closed_loop_bandwidth(ct.feedback(ct.tf([0.05], [1, -1], PERIOD), 1))
    fast = closed_loop_bandwidth(ct.feedback(ct.tf([0.1], [1, -1], PERIOD), 1))
    assert fast / slow == pytest.approx(2, rel=0.05)


# -----------------------------------------------------------------------------
# the sampled PLL
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def loop():
    return Loop(load_parameters(LINEAR), band=4, n_div=16, pump_code=1)


def continuous_open_loop(loop, frequency):
    s = 2j * math.pi * frequency
    impedance = (1 + s * loop.r1 * loop.c1) / (
        s * (loop.c1 + loop.c2) * (1 + s * loop.r1 * loop.c1 * loop.c2 / (loop.c1 + loop.c2)))
    tuning = 1 / (1 + s * loop.tuning_lag_s)
    return loop.icp_a / (2 * math.pi) * impedance * tuning * 2 * math.pi * loop.kvco_hz_per_v / s / loop.n_div


def test_operating_point(loop):
    # band 4 of the linear table: 585.64 MHz x (1 + 0.9 (v - 0.45)) reaches 800 MHz at 0.8567 V
    assert loop.vctrl == pytest.approx(0.45 + (800 / 585.64 - 1) / 0.9, abs=1e-4)
    assert loop.kvco_hz_per_v == pytest.approx(585.64e6 * 0.9, rel=1e-3)
    assert loop.icp_a == pytest.approx(6e-6, rel=1e-9)


@pytest.mark.parametrize("frequency", [3e4, 1e5, 3e5])
def test_sampled_open_loop_matches_continuous_in_band(loop, frequency):
    sampled = response(loop.open_loop, frequency)[0]
    assert abs(sampled / continuous_open_loop(loop, frequency) - 1) < 0.02


def test_tuning_lag_is_read_at_the_lock_voltage(loop):
    # 7.2 ns at 0.9 V and 9.0 ns at 0.6 V in the linear table
    assert loop.tuning_lag_s == pytest.approx(9.0e-9 + (loop.vctrl - 0.6) / 0.3 * (7.2e-9 - 9.0e-9), rel=1e-9)


def aliased_open_loop(loop, frequency):
    """The impulse-invariant loop by Poisson's sum of the continuous one over the reference's images."""
    images = np.arange(-20000, 20001) / PERIOD
    return np.sum(continuous_open_loop(loop, frequency + images))


def test_margin_by_the_sum_over_images(loop):
    margin, crossover = loop.phase_margin()
    assert abs(aliased_open_loop(loop, crossover)) == pytest.approx(1, rel=1e-6)
    assert margin == pytest.approx(180 + math.degrees(np.angle(aliased_open_loop(loop, crossover))), abs=1e-3)


def test_tuning_lag_costs_its_phase_at_the_crossover():
    # against a 1 ns lag, about atan(w tau) - atan(w 1 ns) at the crossover
    table = json.loads(LINEAR.read_text())
    quick = copy.deepcopy(table)
    quick["tuning"]["lag_s"] = [1e-9] * len(quick["tuning"]["vctrl"])
    lagging = Loop(parameters_from_table(table), 4, 16, 1)
    margin, crossover = lagging.phase_margin()
    without, _ = Loop(parameters_from_table(quick), 4, 16, 1).phase_margin()
    omega = 2 * math.pi * crossover
    expected = math.degrees(math.atan(omega * lagging.tuning_lag_s) - math.atan(omega * 1e-9))
    assert 1.5 < expected < 4
    assert without - margin == pytest.approx(expected, abs=0.3)


def test_bandwidth_near_continuous_estimate(loop):
    grid = np.geomspace(1e4, 2e7, 4000)
    closed = np.abs(loop.n_div * np.array([continuous_open_loop(loop, f) / (1 + continuous_open_loop(loop, f))
                                           for f in grid]))
    estimate = grid[np.flatnonzero(closed < loop.n_div / math.sqrt(2))[0]]
    assert loop.bandwidth_hz() == pytest.approx(estimate, rel=0.08)


def test_transfers_have_the_right_ends(loop):
    assert abs(response(loop.reference_to_output(), 1e4)[0]) == pytest.approx(16, rel=0.01)
    assert abs(response(loop.oscillator_to_output(), 1e4)[0]) < 1e-3
    assert abs(response(loop.oscillator_to_output(), 2e7)[0]) == pytest.approx(1, abs=0.1)
    assert set(loop.transfers()) == {"oscillator", "vctrl_current", "r1_voltage", "reference"}

    # a current into vctrl reaches the output through Kvco / s well above the loop
    frequency = 1.5e7
    through_c2 = 2 * math.pi * loop.kvco_hz_per_v / (2j * math.pi * frequency) / (2j * math.pi * frequency * (loop.c2))
    assert abs(response(loop.vctrl_current_to_output(), frequency)[0]) == pytest.approx(abs(through_c2), rel=0.3)


def test_phase_step_starts_whole_and_dies_away(loop):
    error = loop.phase_step(200)
    assert error[0] == pytest.approx(1, abs=1e-9)
    assert 0 < error[1] < 1
    assert abs(error[-1]) < 0.01
    assert error.min() < 0


def test_more_pump_current_widens_the_loop():
    parameters = load_parameters(LINEAR)
    narrow = Loop(parameters, 4, 16, 0).bandwidth_hz()
    wide = Loop(parameters, 4, 16, 2).bandwidth_hz()
    assert 1.4 < wide / narrow < 2.2


def test_target_outside_the_band_fails():
    with pytest.raises(ValueError):
        Loop(load_parameters(LINEAR), band=0, n_div=16, pump_code=1)


def test_unstable_or_flat_systems_fail():
    with pytest.raises(ValueError):
        closed_loop_bandwidth(ct.tf([1], [1, 0]))
    with pytest.raises(ValueError):
        phase_margin_deg(ct.tf([0.1], [1, 1]))
