# -----------------------------------------------------------------------------
# test_model_plant.py    plant, cold start and the model against itself
# -----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from alfa_lanes.calibration import REFERENCE_HZ
from model.loop import Loop
from model.params import load_parameters, parameters_from_table
from model.plant import PERIOD, Plant
from model.sequence import cold_start, divider_codes

LINEAR = Path(__file__).parent / "cases" / "model_params_linear.json"


@pytest.fixture(scope="module")
def parameters():
    return load_parameters(LINEAR)


def forced_plant(parameters, band=4, side=1, n_div=16, faults=()):
    plant = Plant(parameters, faults)
    plant.p, plant.s = divider_codes(n_div)
    plant.en_bias, plant.force, plant.force_sel, plant.band = 1, 1, side, band
    return plant


def run(plant, cycles):
    edges = []
    for cycle in range(cycles):
        edges += [cycle * PERIOD + edge for edge in plant.step()]
    return np.array(edges)


def locked_plant(parameters, band=4, code=1, n_div=16):
    """A plant pulled in from the mid tap and left to settle."""
    plant = forced_plant(parameters, band, n_div=n_div)
    plant.en_ring, plant.pump_code = 1, code
    run(plant, 60)
    plant.force, plant.en_pump = 0, 1
    run(plant, 600)
    return plant


# -----------------------------------------------------------------------------
# blocks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("side, tap", [(0, 0.6), (1, 0.9), (2, 1.2), (3, 1.2)])
def test_forced_vctrl_reaches_each_tap(parameters, side, tap):
    plant = forced_plant(parameters, side=side)
    run(plant, 25)
    assert plant.vctrl == pytest.approx(tap, abs=1e-4)


def with_lag(lag):
    table = json.loads(LINEAR.read_text())
    table["tuning"]["lag_s"] = [lag] * len(table["tuning"]["vctrl"])
    return parameters_from_table(table)


@pytest.mark.parametrize("lag", [8e-9, 1e-12, 40e-9, None])
def test_ring_follows_a_tap_step_through_the_tuning_lag(lag):
    # vctrl = tap + d exp(-t / b) through one pole at the lag gives
    # tap + d (b exp(-t / b) - lag exp(-t / lag)) / (b - lag), and
    # tap + d (1 + t / b) exp(-t / b) where the lag equals b
    buffer = load_parameters(LINEAR).tap_settle_s / np.log(100)
    parameters = with_lag(lag or buffer)
    plant = forced_plant(parameters, side=1)
    plant.en_ring = 1
    run(plant, 30)
    plant.force_sel = 2
    run(plant, 1)
    start, tap, time = 0.9, 1.2, PERIOD
    if lag:
        tuned = tap + (start - tap) * (buffer * np.exp(-time / buffer) - lag * np.exp(-time / lag)) / (buffer - lag)
    else:
        tuned = tap + (start - tap) * (1 + time / buffer) * np.exp(-time / buffer)
    vctrl = tap + (start - tap) * np.exp(-time / buffer)
    assert plant.vctrl == pytest.approx(vctrl, abs=1e-6)
    assert plant.frequency_hz == pytest.approx(parameters.frequency_hz(4, tuned), rel=1e-6)
    if (lag or buffer) > 1e-9:
        assert plant.frequency_hz < parameters.frequency_hz(4, vctrl) - 2e6


def test_ring_waits_for_its_enables(parameters):
    plant = forced_plant(parameters)
    assert run(plant, 10).size == 0
    plant.en_ring = 1
    edges = run(plant, 1)
    assert edges.size == 0
    assert plant.frequency_hz == pytest.approx(parameters.frequency_hz(4, 0.9), rel=1e-3)


def test_divider_spacing_at_a_held_tap(parameters):
    plant = forced_plant(parameters, band=4, side=1, n_div=13)
    plant.en_ring = 1
    edges = run(plant, 40)
    spacing = np.diff(edges[-10:]).mean()
    assert spacing == pytest.approx(13 / parameters.frequency_hz(4, 0.9), rel=1e-4)


def test_disturbance_sign(parameters):
    plant = locked_plant(parameters)
    assert abs(plant.phase_error_s) < 1e-12
    plant.disturb(100e-12)
    plant.step()
    # an advanced oscillator brings fdiv early, a negative error
    assert plant.phase_error_s == pytest.approx(-100e-12, abs=5e-12)


def test_locked_plant_sits_at_the_lock_voltage(parameters):
    plant = locked_plant(parameters)
    assert plant.vctrl == pytest.approx(parameters.lock_voltage(4, 16 * REFERENCE_HZ), abs=1e-4)
    assert plant.frequency_hz == pytest.approx(800e6, rel=1e-5)


def test_plant_agrees_with_the_sampled_loop(parameters):
    plant = locked_plant(parameters)
    plant.disturb(100e-12)
    errors = []
    for _ in range(60):
        plant.step()
        errors.append(-plant.phase_error_s / 100e-12)
    expected = Loop(parameters, 4, 16, 1).phase_step(60)
    assert np.max(np.abs(np.array(errors) - expected)) < 0.05


# -----------------------------------------------------------------------------
# faults
# -----------------------------------------------------------------------------

def test_dead_v2i_ignores_vctrl(parameters):
    frequencies = []
    for side in (0, 2):
        plant = forced_plant(parameters, side=side, faults={"dead_v2i"})
        plant.en_ring = 1
        run(plant, 30)
        frequencies.append(plant.frequency_hz)
    assert frequencies[0] == pytest.approx(frequencies[1], rel=1e-9)


@pytest.mark.parametrize("fault, band, side, limit", [
    ("slow_bands", 7, 2, lambda f, target: f < 0.95 * target),
    ("fast_bands", 0, 0, lambda f, target: f > 1.05 * target),
    ("railed_short", 7, 2, lambda f, target: f <= 0.975 * target * (1 + 1e-12)),
])
def test_band_faults(parameters, fault, band, side, limit):
    plant = forced_plant(parameters, band=band, side=side, faults={fault})
    plant.en_ring = 1
    run(plant, 30)
    assert limit(plant.frequency_hz, 16 * REFERENCE_HZ)


def test_unknown_fault_fails(parameters):
    with pytest.raises(ValueError):
        Plant(parameters, faults={"dead_pump"})


# -----------------------------------------------------------------------------
# cold start
# -----------------------------------------------------------------------------

def test_cold_start_locks_with_the_sequence_times(parameters):
    report = cold_start(parameters, 16)
    assert report.locked
    # 50 cycles of start-up, four search windows of 2 + 32 and two trim windows of 25 + 128
    assert report.phases["start-up"] == pytest.approx(50 * PERIOD)
    assert report.phases["search and trim"] == pytest.approx((4 * 34 + 2 * 153) * PERIOD)
    assert report.phases["lock detector"] == pytest.approx(8 * 32 * PERIOD)
    assert report.band in (3, 4, 5)
    assert report.time_s < 30e-6


@pytest.mark.parametrize("fault", ["slow_bands", "fast_bands", "railed_short"])
def test_cold_start_never_locks_under_a_fault(parameters, fault):
    report = cold_start(parameters, 16, faults={fault}, limit=300)
    assert not report.locked
    assert report.error


def test_cold_start_refuses_a_bad_ratio(parameters):
    with pytest.raises(ValueError):
        cold_start(parameters, 17)


def test_offset_charge_sets_the_static_phase(parameters):
    # 100 ps of extra up pulse, 0.6 fC a cycle against 6 uA, settles with fdiv 100 ps early
    table = json.loads(LINEAR.read_text())
    pulse = table["pump_pulse"]
    pulse["charge_c"] = [10e-6 * (error + 100e-12) for error in pulse["error_s"]]
    plant = locked_plant(parameters_from_table(table))
    assert plant.phase_error_s == pytest.approx(-100e-12, abs=2e-12)
