# -----------------------------------------------------------------------------
# test_phases.py    phase spacing and antiphase measurements
# -----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from alfa_lanes.phases import (antiphase_error, common_period, held_nodes, read_raw, settled_stretch,
                               spacing_errors, stretch_edges, tuning_gain, tuning_voltage,
                               window_frequency, worst_spacing_error)

CASES  = Path(__file__).parent / "cases"
PERIOD = 1.25e-9
CYCLES = 20
START  = 3e-9
SHIFT  = 2e-12


def phase_edges(shifts=None, cycles=CYCLES):
    """Rising edges of eight ideal phases at 800 MHz, phase k moved by SHIFTS[k]."""
    shifts = np.zeros(8) if shifts is None else np.asarray(shifts, dtype=float)
    cycle = START + np.arange(cycles) * PERIOD
    return [cycle + k * PERIOD / 8 + shifts[k] for k in range(8)]


# -----------------------------------------------------------------------------
# spacing
# -----------------------------------------------------------------------------

def test_ideal_phases_have_no_spacing_error():
    np.testing.assert_allclose(spacing_errors(phase_edges()), 0, atol=1e-18)


def test_late_phase_widens_the_spacing_before_it():
    shifts = np.zeros(8)
    shifts[3] = SHIFT
    expected = np.zeros(8)
    expected[2], expected[3] = SHIFT, -SHIFT

    np.testing.assert_allclose(spacing_errors(phase_edges(shifts)), expected, rtol=0, atol=1e-18)


def test_early_phase_0_moves_the_wrapped_spacing():
    shifts = np.zeros(8)
    shifts[0] = -SHIFT
    expected = np.zeros(8)
    expected[7], expected[0] = -SHIFT, SHIFT

    np.testing.assert_allclose(spacing_errors(phase_edges(shifts)), expected, rtol=0, atol=1e-18)


def test_given_period_is_used():
    errors = spacing_errors(phase_edges(), period=2 * PERIOD)
    np.testing.assert_allclose(errors, -PERIOD / 8, rtol=1e-9)


def test_swapped_phases_are_caught():
    edges = phase_edges()
    edges[1], edges[2] = edges[2], edges[1]
    with pytest.raises(ValueError, match="not the next phase"):
        spacing_errors(edges)


def test_reversed_order_is_caught():
    with pytest.raises(ValueError, match="not the next phase"):
        spacing_errors(phase_edges()[::-1])


def test_missed_edge_is_caught():
    edges = phase_edges(cycles=60)
    edges[5] = np.delete(edges[5], 30)
    with pytest.raises(ValueError):
        spacing_errors(edges)


@pytest.mark.parametrize("damage", ["seven", "short", "empty", "nan", "unsorted", "slow"])
def test_bad_edge_trains_raise(damage):
    edges = phase_edges()
    if damage == "seven":
        edges = edges[:7]
    elif damage == "short":
        edges[4] = edges[4][:2]
    elif damage == "empty":
        edges[6] = np.array([])
    elif damage == "nan":
        edges[2][5] = np.nan
    elif damage == "unsorted":
        edges[3][[4, 5]] = edges[3][[5, 4]]
    elif damage == "slow":
        edges[7] = START + 7 * PERIOD / 8 + np.arange(CYCLES) * PERIOD * 1.05
    with pytest.raises(ValueError):
        spacing_errors(edges)


# -----------------------------------------------------------------------------
# worst of the eight
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("errors, index, value", [
    ([1e-12, -3e-12, 2e-12], 1, -3e-12),
    ([-1e-12, 3e-12, -2e-12], 1, 3e-12),
    ([-4e-12, 0.0, 1e-12], 0, -4e-12),
    ([1e-12, 0.0, -4e-12], 2, -4e-12),
])
def test_worst_spacing_error_in_both_orders(errors, index, value):
    assert worst_spacing_error(errors) == (index, value)


@pytest.mark.parametrize("errors", [[], [1e-12, np.nan], [[1e-12, 2e-12]]])
def test_worst_spacing_error_bad_input_raises(errors):
    with pytest.raises(ValueError):
        worst_spacing_error(errors)


# -----------------------------------------------------------------------------
# antiphase
# -----------------------------------------------------------------------------

def p0_and_p4(offset=0.0):
    p0 = START + np.arange(CYCLES) * PERIOD
    return p0, p0 + PERIOD / 2 + offset


def test_antiphase_of_ideal_pair_is_zero():
    assert antiphase_error(*p0_and_p4(), PERIOD) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("offset", [0.1 * PERIOD, -0.1 * PERIOD])
def test_antiphase_error_late_and_early(offset):
    p0, p4 = p0_and_p4(offset)
    assert antiphase_error(p0[:-1], p4, PERIOD) == pytest.approx(0.1, rel=1e-9)


def test_in_phase_pair_is_half_a_period_off():
    p0 = START + np.arange(CYCLES) * PERIOD
    assert antiphase_error(p0[:-1], p0 + 1e-13, PERIOD) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("moved", [2, 15])
def test_antiphase_takes_the_worst_edge_wherever_it_is(moved):
    p0, p4 = p0_and_p4()
    p4[moved] += 0.2 * PERIOD
    assert antiphase_error(p0, p4, PERIOD) == pytest.approx(0.2, rel=1e-9)


@pytest.mark.parametrize("p4", [np.array([]), START + 0.5 * PERIOD + np.arange(5) * PERIOD])
def test_antiphase_with_too_few_p4_edges_raises(p4):
    p0 = START + np.arange(CYCLES) * PERIOD
    with pytest.raises(ValueError, match="too few"):
        antiphase_error(p0, p4, PERIOD)


def test_antiphase_with_a_missed_p4_edge_raises():
    p0, p4 = p0_and_p4()
    with pytest.raises(ValueError, match="misses"):
        antiphase_error(p0, np.delete(p4, 8), PERIOD)


@pytest.mark.parametrize("p0, period", [([], PERIOD), ([np.nan, 1e-9], PERIOD), ([1e-9, 2e-9], 0.0)])
def test_antiphase_bad_input_raises(p0, period):
    with pytest.raises(ValueError):
        antiphase_error(p0, START + np.arange(CYCLES) * PERIOD, period)


# -----------------------------------------------------------------------------
# frequency in a window
# -----------------------------------------------------------------------------

def test_window_frequency_of_eight_phases():
    assert window_frequency(phase_edges(), START, START + 5 * PERIOD) == pytest.approx(800e6, rel=1e-12)


def test_window_of_nine_eighths_of_a_period_still_measures():
    start = START + 0.3 * PERIOD
    assert window_frequency(phase_edges(), start, start + 1.13 * PERIOD) == pytest.approx(800e6, rel=1e-12)


def test_window_frequency_ignores_edges_outside():
    edges = [np.concatenate((train[:4] - 0.2 * PERIOD, train[4:])) for train in phase_edges()]
    assert window_frequency(edges, START + 4 * PERIOD, START + 12 * PERIOD) == pytest.approx(800e6, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(START, START + 0.9 * PERIOD), (START + 5 * PERIOD, START),
                                         (1.0, 2.0)])
def test_window_without_a_whole_period_raises(start, stop):
    with pytest.raises(ValueError):
        window_frequency(phase_edges(), start, stop)


def test_window_frequency_of_garbled_train_raises():
    edges = phase_edges()
    edges[3][2] = np.nan
    with pytest.raises(ValueError):
        window_frequency(edges, START, START + 5 * PERIOD)


# -----------------------------------------------------------------------------
# common period
# -----------------------------------------------------------------------------

def test_common_period_of_eight_phases():
    assert common_period(phase_edges()) == pytest.approx(PERIOD, rel=1e-12)


@pytest.mark.parametrize("edges", [[], [np.array([1e-9])], [np.array([1e-9, 2e-9]), np.array([])]])
def test_common_period_of_short_trains_raises(edges):
    with pytest.raises(ValueError):
        common_period(edges)


# -----------------------------------------------------------------------------
# tuning voltage
# -----------------------------------------------------------------------------

VOLTAGES = [0.6, 0.9, 1.2]


def curve(volts):
    return 500e6 + 400e6 * (volts - 0.6) - 100e6 * (volts - 0.6) ** 2


def test_tuning_voltage_of_quadratic():
    frequencies = [curve(v) for v in VOLTAGES]
    expected = 0.6 + (400 - np.sqrt(400 ** 2 - 4 * 100 * 150)) / 200

    assert tuning_voltage(VOLTAGES, frequencies, 650e6) == pytest.approx(expected, abs=1e-9)
    assert tuning_gain(VOLTAGES, frequencies, 0.9) == pytest.approx(340e6, rel=1e-9)


def test_tuning_voltage_out_of_reach_raises():
    with pytest.raises(ValueError, match="no tuning voltage"):
        tuning_voltage(VOLTAGES, [curve(v) for v in VOLTAGES], 2e9)


def test_falling_tuning_curve_has_no_gain():
    with pytest.raises(ValueError):
        tuning_gain(VOLTAGES, [curve(v) for v in VOLTAGES][::-1], 0.9)


@pytest.mark.parametrize("voltages, frequencies", [
    ([0.6, 0.9], [5e8, 6e8]),
    ([0.9, 0.6, 1.2], [6e8, 5e8, 7e8]),
    (VOLTAGES, [5e8, np.nan, 7e8]),
    (VOLTAGES, [5e8, 6e8]),
])
def test_tuning_voltage_bad_points_raise(voltages, frequencies):
    with pytest.raises(ValueError):
        tuning_voltage(voltages, frequencies, 5.5e8)


# -----------------------------------------------------------------------------
# settling
# -----------------------------------------------------------------------------

def decaying_edges(size=0.01, ratio=0.5, count=20):
    """Edges whose period error halves each cycle, from SIZE of the period."""
    periods = PERIOD * (1 + size * ratio ** np.arange(count))
    return START + np.concatenate(([0.0], np.cumsum(periods)))


@pytest.mark.parametrize("size", [0.01, -0.01])
def test_settled_stretch_of_decaying_period(size):
    # spread over 3 periods is 0.0075 x 0.5^k of the period, first below 0.1 % at k = 3
    assert settled_stretch(decaying_edges(size), 3, 0.001) == (3, 6)
    assert settled_stretch(decaying_edges(size), 3, 0.002) == (2, 5)


def test_settled_stretch_of_steady_train_starts_at_once():
    edges = START + np.arange(10) * PERIOD
    assert settled_stretch(edges, 5, 0.001) == (0, 5)


def test_drifting_period_never_settles():
    periods = PERIOD * (1 + 0.001 * np.arange(30))
    with pytest.raises(ValueError, match="never holds"):
        settled_stretch(START + np.concatenate(([0.0], np.cumsum(periods))), 5, 0.001)


@pytest.mark.parametrize("edges, cycles, fraction", [
    (decaying_edges(count=3), 5, 0.001),
    (np.array([1e-9, np.nan, 3e-9, 4e-9]), 1, 0.001),
    (np.array([1e-9, 3e-9, 2e-9, 4e-9]), 1, 0.001),
    (decaying_edges(), 0, 0.001),
    (decaying_edges(), 3, 0.0),
])
def test_settled_stretch_bad_input_raises(edges, cycles, fraction):
    with pytest.raises(ValueError):
        settled_stretch(edges, cycles, fraction)


def test_stretch_edges_give_whole_cycles_of_each_phase():
    stretch = stretch_edges(phase_edges(), 2, 7)

    assert [train.size for train in stretch] == [6, 5, 5, 5, 5, 5, 5, 5]
    assert stretch[0][0] == pytest.approx(START + 2 * PERIOD, abs=1e-18)
    assert stretch[7][-1] == pytest.approx(START + 6 * PERIOD + 7 * PERIOD / 8, abs=1e-18)
    np.testing.assert_allclose(spacing_errors(stretch), 0, atol=1e-18)


@pytest.mark.parametrize("first, last", [(5, 5), (7, 2), (-1, 4), (10, CYCLES)])
def test_stretch_outside_phase_0_raises(first, last):
    with pytest.raises(ValueError):
        stretch_edges(phase_edges(), first, last)


# -----------------------------------------------------------------------------
# ring state from a raw file
# -----------------------------------------------------------------------------

PATTERN = r"out\d|x\d\..+"


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    """The raw file of tests/cases/phases_state.sp, written by ngspice for these tests."""
    folder = tmp_path_factory.mktemp("phases_state")
    shutil.copy(CASES / "phases_state.sp", folder)
    subprocess.run(["ngspice", "-b", "phases_state.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "phases_state.bin"


def test_raw_file_reads_names_and_points(raw):
    names, values = read_raw(raw)

    assert names == ["time", "v(in)", "v(out0)", "v(quiet)", "i(vin)", "i(vq)", "v(x1.mid)", "v(x2.mid)"]
    assert values.shape == (191, 8)
    assert values[-1, 0] == pytest.approx(3e-9, rel=1e-9)
    np.testing.assert_allclose(values[:, 3], 0.9)


def test_held_nodes_keep_the_moving_nodes_that_match(raw):
    names, values = read_raw(raw)
    held = held_nodes(names, values, PATTERN, 1e-9, 1e-3)

    assert sorted(held) == ["out0", "x1.mid"]
    assert held["out0"] == values[-1, 2]
    assert held["x1.mid"] == values[-1, 6]


def test_held_nodes_with_nothing_moving_raise(raw):
    names, values = read_raw(raw)
    with pytest.raises(ValueError, match="no node"):
        held_nodes(names, values, r"quiet|x2\..+", 1e-9, 1e-3)


def test_held_nodes_need_a_whole_period(raw):
    names, values = read_raw(raw)
    with pytest.raises(ValueError, match="one period"):
        held_nodes(names, values, PATTERN, 5e-9, 1e-3)


@pytest.mark.parametrize("damage", ["truncated", "ascii", "complex", "missing", "header"])
def test_damaged_raw_file_raises(damage, raw, tmp_path):
    data = raw.read_bytes()
    path = tmp_path / "state.raw"
    if damage == "truncated":
        path.write_bytes(data[:-100])
    elif damage == "ascii":
        path.write_bytes(data.replace(b"Binary:", b"Values:"))
    elif damage == "complex":
        path.write_bytes(data.replace(b"Flags: real", b"Flags: complex"))
    elif damage == "header":
        path.write_bytes(data.replace(b"No. Points: 191", b"No. Points: many"))
    with pytest.raises(ValueError):
        read_raw(path)
