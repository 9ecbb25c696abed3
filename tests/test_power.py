# -----------------------------------------------------------------------------
# test_power.py    average supply power
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from alfa_lanes.power import average_power_mw

VDD    = 1.8
PERIOD = 20e-9


def square_current(high=-10e-3, edge=10e-12, periods=10):
    """ngspice supply current of a square-wave load, as piecewise-linear corners."""
    start = np.arange(periods) * PERIOD
    corners = np.column_stack([start, start + edge, start + PERIOD / 2, start + PERIOD / 2 + edge])
    time = np.append(corners.ravel(), periods * PERIOD)
    level = np.tile([0.0, high, high, 0.0], periods)
    return time, np.append(level, 0.0)


# -----------------------------------------------------------------------------
# known answers
# -----------------------------------------------------------------------------

def test_constant_supply_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, -2e-3)

    assert average_power_mw(time, current, VDD, 0.2e-6, 0.7e-6) == pytest.approx(3.6, rel=1e-12)


def test_sinking_source_reads_negative():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, 2e-3)

    assert average_power_mw(time, current, VDD, 0.2e-6, 0.7e-6) == pytest.approx(-3.6, rel=1e-12)


def test_square_wave_over_whole_periods():
    time, current = square_current()
    start = 3 * PERIOD + 3e-9
    power = average_power_mw(time, current, VDD, start, start + 5 * PERIOD)

    assert power == pytest.approx(9.0, rel=1e-12)


def test_square_wave_high_half_only():
    time, current = square_current()
    start = 2 * PERIOD + 1e-9
    power = average_power_mw(time, current, VDD, start, start + 8e-9)

    assert power == pytest.approx(18.0, rel=1e-12)


def test_supply_waveform_for_vdd():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, -2e-3)
    vdd = np.where(time < 0.5e-6, 1.8, 1.7)

    expected = 2e-3 * (1.8 * 0.3 + 1.7 * 0.2) / 0.5 * 1e3
    assert average_power_mw(time, current, vdd, 0.2e-6, 0.7e-6) == pytest.approx(expected, rel=1e-3)


def test_whole_record():
    time, current = square_current()
    assert average_power_mw(time, current, VDD, 0.0, 10 * PERIOD) == pytest.approx(9.0, rel=1e-12)


# -----------------------------------------------------------------------------
# bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop", [
    (-1e-9, 50e-9),
    (10e-9, 201e-9),
    (50e-9, 50e-9),
    (60e-9, 50e-9),
    (np.nan, 50e-9),
    (10e-9, np.inf),
])
def test_bad_window_raises(start, stop):
    time, current = square_current()
    with pytest.raises(ValueError):
        average_power_mw(time, current, VDD, start, stop)


def test_garbled_waveform_raises():
    time, current = square_current()

    with pytest.raises(ValueError):
        average_power_mw(time, current[:-1], VDD, 0.0, 50e-9)

    broken = current.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        average_power_mw(time, broken, VDD, 0.0, 50e-9)

    with pytest.raises(ValueError):
        average_power_mw(time[::-1], current, VDD, 0.0, 50e-9)

    with pytest.raises(ValueError):
        average_power_mw(time, current, np.nan, 0.0, 50e-9)

    with pytest.raises(ValueError):
        average_power_mw(time, current, [VDD, VDD], 0.0, 50e-9)

    with pytest.raises(ValueError):
        average_power_mw([], [], VDD, 0.0, 50e-9)
