# -----------------------------------------------------------------------------
# test_ring_phases.py    ring phases at the node pair crossings
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from alfa_lanes.phases import (node_edge_spacing, pair_crossings, ring_phase_edges, ring_spacing,
                               window_spacing, worst_spacing_error)

PERIOD = 1.25e-9
CYCLES = 12
STEP   = 2e-12
MIDDLE = 0.9
SWING  = 0.9
PS     = 1e-12


def ring_nodes(shifts=None, cycles=CYCLES, step=STEP):
    """Sinusoids on p0 to p7, node k at phase k/8 and late by SHIFTS[k].

    p(k + 4) is the complement of p(k) when both are unshifted, so the
    crossing of p(k) with p(k + 4) lies at k/8 of a period plus the mean of
    their two shifts.
    """
    shifts = np.zeros(8) if shifts is None else np.asarray(shifts, dtype=float)
    time = np.arange(0, cycles * PERIOD, step)
    time += np.where(np.arange(time.size) % 3 == 1, 0.37 * step, 0.0)
    omega = 2 * np.pi / PERIOD
    nodes = [MIDDLE + SWING * np.sin(omega * (time - k * PERIOD / 8 - shifts[k])) for k in range(8)]
    return time, nodes


def expected_first_crossings(shifts):
    return np.array([k * PERIOD / 8 + (shifts[k] + shifts[(k + 4) % 8]) / 2 for k in range(8)])


# -----------------------------------------------------------------------------
# one pair
# -----------------------------------------------------------------------------

def test_pair_crossing_of_complementary_sinusoids():
    time, nodes = ring_nodes()
    edges = pair_crossings(time, nodes[2], nodes[6])

    np.testing.assert_allclose(edges, 2 * PERIOD / 8 + np.arange(CYCLES) * PERIOD, rtol=0, atol=0.01 * PS)


def test_pair_crossing_lies_midway_between_its_two_shifts():
    shifts = np.zeros(8)
    shifts[1], shifts[5] = 6 * PS, -2 * PS
    time, nodes = ring_nodes(shifts)

    assert pair_crossings(time, nodes[1], nodes[5])[0] == pytest.approx(PERIOD / 8 + 2 * PS, abs=0.01 * PS)
    assert pair_crossings(time, nodes[5], nodes[1])[0] == pytest.approx(5 * PERIOD / 8 + 2 * PS, abs=0.01 * PS)


def test_pair_crossing_rises_only():
    time, nodes = ring_nodes()
    rising = pair_crossings(time, nodes[0], nodes[4])
    falling = pair_crossings(time, nodes[4], nodes[0])

    np.testing.assert_allclose(np.mod(rising + PERIOD / 4, PERIOD), PERIOD / 4, rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(np.mod(falling, PERIOD), PERIOD / 2, rtol=0, atol=0.01 * PS)


# -----------------------------------------------------------------------------
# eight phases
# -----------------------------------------------------------------------------

SHIFTS = np.array([0.5, -1.0, 2.0, 0.0, 3.0, 0.0, -1.5, 4.0]) * PS


def test_ring_phases_at_known_crossings():
    time, nodes = ring_nodes(SHIFTS)
    edges = ring_phase_edges(time, nodes)
    first = np.array([train[0] for train in edges])

    # phase 3 is p3 against p7: (0 + 4) / 2 = 2 ps late, not 0 or 4
    np.testing.assert_allclose(first, expected_first_crossings(SHIFTS), rtol=0, atol=0.01 * PS)
    assert first[3] - 3 * PERIOD / 8 == pytest.approx(2 * PS, abs=0.01 * PS)


def test_ring_spacing_of_known_shifts():
    time, nodes = ring_nodes(SHIFTS)
    errors, period, stretch = ring_spacing(time, nodes, 5, 1e-4)
    crossing = expected_first_crossings(SHIFTS) - np.arange(8) * PERIOD / 8
    expected = np.roll(crossing, -1) - crossing

    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert stretch == (CYCLES - 6, CYCLES - 1)
    np.testing.assert_allclose(errors, expected, rtol=0, atol=0.01 * PS)


def test_slip_of_odd_against_even_nodes_cancels():
    # The even nodes late and the odd early by the same amount: each pair
    # holds one of each, as the ring's two transitions do.
    shifts = np.where(np.arange(8) % 2 == 0, 3 * PS, -3 * PS)
    shifts[4:] *= -1
    time, nodes = ring_nodes(shifts)
    errors, _, _ = ring_spacing(time, nodes, 5, 1e-4)

    np.testing.assert_allclose(errors, 0, atol=0.01 * PS)
    np.testing.assert_allclose(node_edge_spacing(time, nodes, 5, 1e-4)[0], np.roll(shifts, -1) - shifts,
                               rtol=0, atol=0.01 * PS)


def test_node_edges_of_known_shifts():
    time, nodes = ring_nodes(SHIFTS)
    errors = node_edge_spacing(time, nodes, 5, 1e-4)[0]

    # node 7 to node 0 of the next cycle: 0.5 - 4.0 ps
    assert errors[7] == pytest.approx(-3.5 * PS, abs=0.01 * PS)
    np.testing.assert_allclose(errors, np.roll(SHIFTS, -1) - SHIFTS, rtol=0, atol=0.01 * PS)


def test_node_edges_after_a_wide_first_swing():
    # p3's first period sits 0.5 V high, which would lift a mid-swing taken over the whole run by 0.25 V
    time, nodes = ring_nodes(SHIFTS)
    nodes[3] = np.where(time < PERIOD, nodes[3] + 0.5, nodes[3])
    errors = node_edge_spacing(time, nodes, 5, 1e-4)[0]

    np.testing.assert_allclose(errors, np.roll(SHIFTS, -1) - SHIFTS, rtol=0, atol=0.01 * PS)


@pytest.mark.parametrize("damage", ["seven", "flat", "nan"])
def test_node_edges_of_damaged_waveforms_raise(damage):
    time, nodes = ring_nodes()
    if damage == "seven":
        nodes = nodes[1:]
    elif damage == "flat":
        nodes[2] = np.full_like(time, MIDDLE)
    elif damage == "nan":
        nodes[0][40] = np.nan
    with pytest.raises(ValueError):
        node_edge_spacing(time, nodes, 5, 1e-4)


@pytest.mark.parametrize("moves, index, value", [
    ({1: 4.0, 2: 1.0}, 0, 4.0),
    ({1: 1.0, 2: 4.0}, 2, -4.0),
])
def test_worst_of_the_crossings_in_both_orders(moves, index, value):
    # Each phase moves by the mean of its pair's shifts, split unevenly.
    shifts = np.zeros(8)
    for phase, move in moves.items():
        shifts[phase], shifts[phase + 4] = (move + 3) * PS, (move - 3) * PS
    time, nodes = ring_nodes(shifts)
    errors, _, _ = ring_spacing(time, nodes, 5, 1e-4)

    # phase k + 4 moves with phase k, so the worst comes twice
    worst, error = worst_spacing_error(errors)
    assert worst % 4 == index
    assert error == pytest.approx(value * PS, abs=0.01 * PS)


def test_swapped_pair_is_caught():
    time, nodes = ring_nodes()
    nodes[1], nodes[5] = nodes[5], nodes[1]
    with pytest.raises(ValueError, match="not the next phase"):
        ring_spacing(time, nodes, 5, 1e-4)


def test_swapped_neighbours_are_caught():
    time, nodes = ring_nodes()
    nodes[2], nodes[3] = nodes[3], nodes[2]
    with pytest.raises(ValueError):
        ring_spacing(time, nodes, 5, 1e-4)


# -----------------------------------------------------------------------------
# missing and garbled waveforms
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("damage", ["seven", "nine", "flat", "stuck_pair", "nan", "short", "backwards",
                                    "length", "two_cycles"])
def test_damaged_waveforms_raise(damage):
    time, nodes = ring_nodes()
    if damage == "seven":
        nodes = nodes[:7]
    elif damage == "nine":
        nodes = nodes + [nodes[0]]
    elif damage == "flat":
        nodes[3] = np.full_like(time, MIDDLE)
    elif damage == "stuck_pair":
        nodes[7] = nodes[3].copy()
    elif damage == "nan":
        nodes[5][100] = np.nan
    elif damage == "short":
        nodes[6] = nodes[6][:-10]
    elif damage == "backwards":
        time = time.copy()
        time[[50, 51]] = time[[51, 50]]
    elif damage == "length":
        time, nodes = time[:-1], [node[:-1] for node in nodes[:4]] + nodes[4:]
    elif damage == "two_cycles":
        keep = time < 2 * PERIOD
        time, nodes = time[keep], [node[keep] for node in nodes]
    with pytest.raises(ValueError):
        ring_spacing(time, nodes, 5, 1e-4)


def test_missed_crossing_is_caught():
    time, nodes = ring_nodes()
    cycle = (time > 6 * PERIOD) & (time < 7 * PERIOD)
    nodes[4] = np.where(cycle, MIDDLE + SWING, nodes[4])
    nodes[0] = np.where(cycle, MIDDLE - SWING, nodes[0])
    with pytest.raises(ValueError):
        ring_spacing(time, nodes, 10, 1e-4)


def test_unsettled_ring_raises():
    time, nodes = ring_nodes(cycles=20)
    warp = time + 0.02 * PERIOD * np.sin(2 * np.pi * time / (7 * PERIOD))
    nodes = [np.interp(warp, time, node) for node in nodes]
    with pytest.raises(ValueError, match="spread"):
        ring_spacing(time, nodes, 5, 1e-4)


# -----------------------------------------------------------------------------
# read window
# -----------------------------------------------------------------------------

def settling_edges(cycles=20):
    """Eight phase trains whose period starts 2 % long and settles by half each cycle."""
    periods = PERIOD * (1 + 0.02 * 0.5 ** np.arange(cycles))
    start = np.concatenate(([0.0], np.cumsum(periods)))
    return [start[:-1] + k * periods / 8 for k in range(8)]


def test_window_is_read_at_the_end():
    edges = settling_edges()
    errors, period, stretch = window_spacing(edges, 5, 1e-4)

    assert stretch == (14, 19)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    np.testing.assert_allclose(errors, 0, atol=0.01 * PS)


def test_earlier_window_by_its_end():
    assert window_spacing(settling_edges(), 5, 1e-4, end=-6)[2] == (9, 14)
    assert window_spacing(settling_edges(), 5, 1e-4, end=13)[2] == (8, 13)


@pytest.mark.parametrize("cycles, end", [(5, 4), (25, -1), (5, 30)])
def test_window_outside_the_edges_raises(cycles, end):
    with pytest.raises(ValueError, match="too few"):
        window_spacing(settling_edges(), cycles, 1e-4, end)


def test_window_while_settling_raises():
    with pytest.raises(ValueError, match="spread"):
        window_spacing(settling_edges(), 5, 1e-4, end=5)


@pytest.mark.parametrize("cycles, fraction", [(0, 1e-4), (2.5, 1e-4), (True, 1e-4), (5, 0.0), (5, np.nan)])
def test_window_bad_settings_raise(cycles, fraction):
    with pytest.raises(ValueError):
        window_spacing(settling_edges(), cycles, fraction)
