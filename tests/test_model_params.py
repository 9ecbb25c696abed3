# -----------------------------------------------------------------------------
# test_model_params.py    parameter tables, filter fit and trim extremes
# -----------------------------------------------------------------------------

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model.filter_fit import fit_filter
from model.params import ParameterError, load_parameters, parameters_from_table, pulse_fit
from model.trim import Extremes, shifted_code, trim_points

LINEAR = Path(__file__).parent / "cases" / "model_params_linear.json"


@pytest.fixture
def table():
    return json.loads(LINEAR.read_text())


# -----------------------------------------------------------------------------
# tables
# -----------------------------------------------------------------------------

def test_table_reads_back(table):
    parameters = parameters_from_table(table)
    assert parameters.taps == {"low": 0.6, "mid": 0.9, "high": 1.2}
    assert parameters.frequency_hz(0, 0.9) == pytest.approx(400e6 * 1.405, rel=1e-9)
    assert parameters.gain_hz_per_v(3, 0.75) == pytest.approx(400e6 * 1.1 ** 3 * 0.9, rel=1e-6)
    assert parameters.pump_current(5, 1.0) == pytest.approx(14e-6, rel=1e-12)


def test_lock_voltage_inverts_the_curve(table):
    parameters = parameters_from_table(table)
    vctrl = parameters.lock_voltage(4, 800e6)
    assert parameters.frequency_hz(4, vctrl) == pytest.approx(800e6, rel=1e-9)
    assert parameters.lock_voltage(0, 800e6) is None
    assert parameters.lock_voltage(7, 600e6) is None


def test_tuning_lag_between_and_beyond_the_points(table):
    parameters = parameters_from_table(table)
    assert parameters.tuning_lag(0.75) == pytest.approx((9.0e-9 + 7.2e-9) / 2, rel=1e-12)
    assert parameters.tuning_lag(0.2) == pytest.approx(12.4e-9, rel=1e-12)
    assert parameters.tuning_lag(1.6) == pytest.approx(6.8e-9, rel=1e-12)


# -----------------------------------------------------------------------------
# pump charge against the phase error
# -----------------------------------------------------------------------------

ERRORS = np.linspace(1e-9, -1e-9, 9)


def pulse_charges(current, late_gain, early_gain, late_offset, early_offset):
    late = late_gain * current * (ERRORS + late_offset)
    early = early_gain * current * (ERRORS + early_offset)
    return np.where(ERRORS > 0, late, np.where(ERRORS < 0, early, (late + early) / 2))


@pytest.mark.parametrize("gains", [(0.97, 0.99), (0.99, 0.97)])
def test_pulse_fit_known_answer_either_way(gains):
    # 12 ps of extra up pulse when fdiv is late and 8 ps when early, at 10 uA
    charges = pulse_charges(10e-6, *gains, 12e-12, 8e-12)
    gain, offset = pulse_fit(ERRORS, charges, (10e-6, 10e-6), "test")
    assert gain == pytest.approx(0.98, rel=1e-9)
    assert offset == pytest.approx(10e-12, rel=1e-6)


def test_pulse_fit_reads_each_side_against_its_own_current():
    charges = np.where(ERRORS > 0, 11e-6 * ERRORS, 9e-6 * ERRORS)
    gain, offset = pulse_fit(ERRORS, charges, (11e-6, 9e-6), "test")
    assert gain == pytest.approx(1, rel=1e-9)
    assert offset == pytest.approx(0, abs=1e-21)


def test_pulse_fit_ignores_errors_near_zero():
    charges = 10e-6 * ERRORS
    charges[4] = 5e-15
    assert pulse_fit(ERRORS, charges, (10e-6, 10e-6), "test")[0] == pytest.approx(1, rel=1e-9)


@pytest.mark.parametrize("errors", [ERRORS[:3], ERRORS[-3:], np.full(9, 0.1e-9)])
def test_pulse_fit_needs_both_sides(errors):
    with pytest.raises(ParameterError):
        pulse_fit(errors, 10e-6 * errors, (10e-6, 10e-6), "test")


def test_table_pulse_gain_and_offset(table):
    # 10 uA at code 3 in the table's charges, against 10 uA of DC current
    parameters = parameters_from_table(table)
    assert parameters.pulse_gain == pytest.approx(1, rel=1e-9)
    assert parameters.pulse_offset_s == pytest.approx(0, abs=1e-18)
    assert parameters.pulse_current(5, 1.0) == pytest.approx(14e-6, rel=1e-9)


def test_offset_follows_each_code_current(table):
    table["pump_pulse"]["charge_c"] = [0.98 * 10e-6 * (error + 10e-12) for error in table["pump_pulse"]["error_s"]]
    parameters = parameters_from_table(table)
    assert parameters.pulse_gain == pytest.approx(0.98, rel=1e-9)
    assert parameters.pulse_offset_s == pytest.approx(10e-12, rel=1e-6)
    assert parameters.offset_charge(0, 0.9) == pytest.approx(0.98 * 4e-6 * 10e-12, rel=1e-6)
    assert parameters.offset_charge(7, 0.9) == pytest.approx(0.98 * 18e-6 * 10e-12, rel=1e-6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ParameterError):
        load_parameters(tmp_path / "absent.json")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", "vdd": 1.8,')
    with pytest.raises(ParameterError):
        load_parameters(path)


@pytest.mark.parametrize("damage", [
    lambda t: t.pop("filter"),
    lambda t: t["filter"].pop("c1_f"),
    lambda t: t["taps"].update(high=0.5),
    lambda t: t["bands"].pop(),
    lambda t: t["bands"][3].update(band=4),
    lambda t: t["bands"][2]["frequency_hz"].reverse(),
    lambda t: t["bands"][2]["frequency_hz"].pop(),
    lambda t: t["bands"][5]["vctrl"].__setitem__(2, float("nan")),
    lambda t: t["pump"]["up_a"][3].__setitem__(0, -1e-6),
    lambda t: t["pump"]["down_a"].pop(),
    lambda t: t.update(pfd_reset_s="217 ps"),
    lambda t: t["filter"].update(r1_ohm=True),
    lambda t: t.update(ring_start_s=0),
    lambda t: t.pop("corner"),
    lambda t: t.pop("pump_pulse"),
    lambda t: t["pump_pulse"].update(code=9),
    lambda t: t["pump_pulse"].update(code=True),
    lambda t: t["pump_pulse"].update(vctrl="mid"),
    lambda t: t["pump_pulse"]["charge_c"].pop(),
    lambda t: t["pump_pulse"].update(error_s=[1e-9] * 7),
    lambda t: t["pump_pulse"]["charge_c"].reverse(),
    lambda t: t["pump_pulse"]["error_s"].__setitem__(3, float("nan")),
    lambda t: t.pop("tuning"),
    lambda t: t["tuning"]["lag_s"].__setitem__(1, -9e-9),
    lambda t: t["tuning"]["vctrl"].reverse(),
    lambda t: t["tuning"]["t90_s"].pop(),
])
def test_damaged_table_fails(table, damage):
    damaged = copy.deepcopy(table)
    damage(damaged)
    with pytest.raises(ParameterError):
        parameters_from_table(damaged)


# -----------------------------------------------------------------------------
# filter fit
# -----------------------------------------------------------------------------

def admittance(frequency, r1, c1, c2, leak=0.0):
    omega = 2 * np.pi * frequency
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r1 * c1) + leak


def test_filter_fit_known_answer():
    frequency = np.geomspace(1e4, 1e8, 41)
    r1, c1, c2 = fit_filter(frequency, admittance(frequency, 25.6e3, 28e-12, 1.7e-12, leak=1e-9))
    assert r1 == pytest.approx(25.6e3, rel=1e-3)
    assert c1 == pytest.approx(28e-12, rel=1e-3)
    assert c2 == pytest.approx(1.7e-12, rel=1e-3)


def test_filter_fit_tells_c1_from_c2():
    frequency = np.geomspace(1e4, 1e8, 41)
    r1, c1, c2 = fit_filter(frequency, admittance(frequency, 12.8e3, 3.4e-12, 14e-12))
    assert (r1, c1, c2) == pytest.approx((12.8e3, 3.4e-12, 14e-12), rel=1e-3)


@pytest.mark.parametrize("frequency, values", [
    (np.geomspace(1e4, 1e8, 3), None),
    (np.geomspace(1e4, 1e8, 41), "nan"),
    (np.geomspace(1e4, 1e8, 41), "capacitor"),
])
def test_filter_fit_refuses_bad_input(frequency, values):
    if values is None:
        data = admittance(frequency, 25.6e3, 28e-12, 1.7e-12)
    elif values == "nan":
        data = admittance(frequency, 25.6e3, 28e-12, 1.7e-12)
        data[7] = np.nan
    else:
        # a lone capacitor in series with a resistor leaves no shunt C2
        omega = 2 * np.pi * frequency
        data = 1 / (5e3 + 1 / (1j * omega * 10e-12)) + 1j * omega * 1e-12 * (1 + 0.5 * np.sin(np.log(frequency)))
    with pytest.raises(ValueError):
        fit_filter(frequency, data)


# -----------------------------------------------------------------------------
# trim
# -----------------------------------------------------------------------------

def test_trim_counts_and_code_by_hand(table):
    # band 4 at N = 16: 585.64 MHz x 1.135 and x 1.675 at the taps give
    # floor(106.35) and floor(156.95); a difference of 50 lies in (44, 57], code 2,
    # and 44 in (36, 44], code 3
    points = {point.band: point for point in trim_points(parameters_from_table(table), 16)}
    point = points[4]
    assert (point.low, point.high, point.code) == (106, 156, 2)
    assert point.chosen
    assert shifted_code(point, -5) == 2
    assert shifted_code(point, -6) == 3
    assert set(points) == {2, 3, 4, 5, 6, 7}


def test_trim_failure_is_kept_not_skipped(table):
    # a band of 795 to 805 MHz reaches 800 MHz but gives a count difference of about 1
    flat = copy.deepcopy(table)
    flat["bands"][4]["frequency_hz"] = [795e6 + 10e6 * (v - 0.45) / 0.9 for v in flat["bands"][4]["vctrl"]]
    points = {point.band: point for point in trim_points(parameters_from_table(flat), 16)}
    assert points[4].code is None
    assert "beyond the table" in points[4].error or "difference" in points[4].error
    assert points[5].code is not None


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    values = [(1.7, "a"), (0.9, "b"), (2.6, "c"), (1.2, "d")][::order]
    extremes = Extremes()
    for value, case in values:
        extremes.add(value, case)
    assert extremes.lowest == (0.9, "b")
    assert extremes.highest == (2.6, "c")


def test_extremes_refuse_a_missing_figure():
    extremes = Extremes()
    assert extremes.empty
    with pytest.raises(ValueError):
        extremes.add(math.nan, "none")
