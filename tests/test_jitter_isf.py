# -----------------------------------------------------------------------------
# test_jitter_isf.py    ISF extraction from kicked and unkicked edge trains
# -----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from model import isf

PERIOD = 1.25e-9
CYCLES = 70
TRAINS = 16
KICKS  = 24


def unkicked(drift=1e-15):
    """Sixteen crossing trains a sixteenth of a period apart, slightly drifting."""
    cycle = np.arange(CYCLES)
    drift = drift * cycle ** 2
    return [k * PERIOD / TRAINS + cycle * PERIOD + drift for k in range(TRAINS)]


def kicked(reference, times, delays, unsettled=0.5):
    """Each kick delays every later crossing; the first cycle after it carries extra."""
    trains = []
    for train in reference:
        moved = train.copy()
        for time, delay in zip(times, delays):
            after = train > time
            moved[after] += delay
            moved[after & (train < time + PERIOD)] += unsettled * delay
        trains.append(moved)
    return trains


def known_case(drift=1e-15):
    reference = unkicked(drift)
    phases = (np.arange(KICKS) + 0.5) / KICKS
    times = isf.kick_times(reference[0], phases, start=5 * PERIOD)
    delays = 1e-15 * np.array([(j + 1) * (-1) ** j * 20 for j in range(KICKS)])
    return reference, phases, times, delays


def test_kick_times_land_on_their_phases():
    reference, phases, times, _ = known_case()
    first = reference[0][5]

    assert times[0] == pytest.approx(first + phases[0] * (reference[0][6] - reference[0][5]), abs=1e-18)
    assert times[3] - reference[0][5 + 6] == pytest.approx(phases[3] * PERIOD, rel=1e-3)
    assert np.all(np.diff(times) > 1.5 * PERIOD)


def test_delays_recovered_from_settled_crossings():
    reference, _, times, delays = known_case()

    found = isf.kick_delays(reference, kicked(reference, times, delays), times, PERIOD)

    np.testing.assert_allclose(found, delays, rtol=0, atol=1e-19)


def test_delays_keep_their_sign_when_the_runs_swap():
    reference, _, times, delays = known_case()
    moved = kicked(reference, times, delays)

    swapped = isf.kick_delays(moved, reference, times, PERIOD)

    np.testing.assert_allclose(swapped, -delays, rtol=0, atol=1e-19)


def test_unsettled_crossings_are_left_out():
    reference, _, times, delays = known_case()
    moved = kicked(reference, times, delays, unsettled=5.0)

    found = isf.kick_delays(reference, moved, times, PERIOD)

    np.testing.assert_allclose(found, delays, rtol=0, atol=1e-19)


def test_kick_phases_follow_the_kicked_edges():
    reference, phases, times, delays = known_case(drift=0.0)
    moved = kicked(reference, times, delays, unsettled=0.0)

    found = isf.kick_phases(moved[0], times, PERIOD)

    # each kick's own edge has moved by the kicks before it
    before = np.concatenate([[0.0], np.cumsum(delays)[:-1]])
    np.testing.assert_allclose(found, phases - before / PERIOD, rtol=0, atol=1e-9)


def test_missing_kicked_crossing_raises():
    reference, _, times, delays = known_case()
    moved = kicked(reference, times, delays)
    moved[3] = np.delete(moved[3], 30)

    with pytest.raises(ValueError):
        isf.kick_delays(reference, moved, times, PERIOD)


def test_extra_kicked_crossings_raise():
    reference, _, times, delays = known_case()
    moved = kicked(reference, times, delays)
    moved[2] = np.sort(np.concatenate([moved[2], moved[2][[10, 20]] + 0.3 * PERIOD]))

    with pytest.raises(ValueError):
        isf.kick_delays(reference, moved, times, PERIOD)


def test_window_without_enough_crossings_raises():
    reference, _, times, delays = known_case()
    moved = kicked(reference, times, delays)

    # p0's rising edges alone give one crossing a cycle
    with pytest.raises(ValueError, match="crossings between"):
        isf.kick_delays(reference[:1], moved[:1], times, PERIOD)


def test_too_few_cycles_for_the_kicks_raise():
    reference = unkicked()
    with pytest.raises(ValueError, match="too few cycles"):
        isf.kick_times(reference[0][:40], (np.arange(KICKS) + 0.5) / KICKS, start=5 * PERIOD)


@pytest.mark.parametrize("phases", [[0.2, 1.0], [-0.1, 0.5], []])
def test_kick_phases_outside_a_cycle_raise(phases):
    with pytest.raises(ValueError):
        isf.kick_times(unkicked()[0], phases, start=5 * PERIOD)


def test_kick_source_carries_the_charge():
    times = [2e-9, 4.5e-9, 7e-9]
    line = isf.kick_source(times, 1.2e-15)

    assert line.startswith("Ikick  0  p0  pwl(")
    values = np.array([float(x) for x in re.search(r"pwl\((.*)\)", line)[1].split()])
    time, current = values[0::2], values[1::2]

    assert np.all(np.diff(time) > 0)
    assert np.trapezoid(current, time) == pytest.approx(3 * 1.2e-15, rel=1e-6)
    assert current.max() == pytest.approx(2 * 1.2e-15 / isf.KICK_WIDTH)


def test_periodic_resample_wraps_around():
    values = isf.periodic_resample([0.1, 0.6], [1.0, -1.0], [0.35, 0.85, 0.0])

    np.testing.assert_allclose(values, [0.0, 0.0, 0.6], atol=1e-12)


@pytest.mark.parametrize("phases, values", [
    ([0.1, 1.1], [1.0, 2.0]),
    ([0.1], [1.0]),
    ([0.1, 0.2], [1.0, np.nan]),
    ([0.1, 0.2], [1.0]),
])
def test_periodic_resample_bad_input_raises(phases, values):
    with pytest.raises(ValueError):
        isf.periodic_resample(phases, values, [0.5])


def test_folded_cycle_of_a_sine():
    time = np.linspace(0, 10 * PERIOD, 20001)
    wave = np.sin(2 * np.pi * time / PERIOD)
    rising = np.arange(11) * PERIOD

    folded = isf.folded_cycle(time, wave, rising, [0.0, 0.25, 0.5, 0.75])

    np.testing.assert_allclose(folded, [0.0, 1.0, 0.0, -1.0], atol=1e-6)


def test_kick_phase_without_an_edge_before_raises():
    with pytest.raises(ValueError):
        isf.kick_phases(np.array([2e-9, 3.25e-9, 4.5e-9]), [1e-9], PERIOD)
