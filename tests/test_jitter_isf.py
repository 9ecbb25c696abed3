# -----------------------------------------------------------------------------
# test_jitter_isf.py    ISF extraction from kicked and unkicked edge trains
# -----------------------------------------------------------------------------

import math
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


# -----------------------------------------------------------------------------
# settling after the enable
# -----------------------------------------------------------------------------

def recovering(cycles, ratio=0.9, start=0.2):
    """Edges of a ring whose period falls to PERIOD, its excess shrinking by RATIO a cycle."""
    periods = PERIOD * (1 + start * ratio ** np.arange(cycles))
    return np.concatenate([[0.0], np.cumsum(periods)])


def test_window_changes_of_a_known_train():
    # two windows of 8 cycles, the second 1 % longer
    edges = np.concatenate([[0.0], np.cumsum([PERIOD] * 8 + [1.01 * PERIOD] * 8)])

    np.testing.assert_allclose(isf.window_changes(edges), [0.01], rtol=1e-9)

    # a part window at the start is left out
    np.testing.assert_allclose(isf.window_changes(np.concatenate([[-0.5 * PERIOD], edges])), [0.01], rtol=1e-9)


def test_window_changes_need_two_windows():
    assert isf.window_changes(np.arange(16) * PERIOD).size == 0


def test_settling_ring_is_not_settled_until_its_change_is_small():
    # the excess falls 0.9 a cycle, so one window to the next changes 0.2 * 0.9^k * (1 - 0.9^8)
    early, largest = isf.settled(recovering(40))
    late, small = isf.settled(recovering(90))

    assert not early and largest > isf.WINDOW_CHANGE
    assert late and small < isf.WINDOW_CHANGE
    changes = isf.window_changes(recovering(90))
    assert small == pytest.approx(changes[-2:].max())


def test_train_run_backwards_is_not_settled():
    # the same periods in reverse order move most at the end
    edges = recovering(90)
    backwards = np.concatenate([[0.0], np.cumsum(np.diff(edges)[::-1])])

    assert isf.settled(edges)[0]
    assert not isf.settled(backwards)[0]
    assert isf.settled(backwards)[1] > 100 * isf.settled(edges)[1]


def test_settled_over_every_window():
    edges = recovering(90)

    assert isf.settled(edges, windows=None)[0] is False
    assert isf.settled(edges[-40:], windows=None)[0] is True


def test_settled_needs_enough_windows():
    assert isf.settled(np.arange(20) * PERIOD) == (False, math.inf)


def test_state_keeps_the_last_row_of_the_nodes(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text(" time p0 v(vbn) xring.rail_n m.xring.xmsn.m#dbody vdd#branch\n"
                    " 0 0.1 0.5 0.01 0.02 -1e-3\n 1e-9 1.7 0.6 0.02 0.03 -2e-3\n")

    state = isf.read_state(path)

    assert state == {"p0": 1.7, "vbn": 0.6, "xring.rail_n": 0.02}
    lines = isf.initial_conditions(state).splitlines()
    assert lines[0] == ".ic v(p0)=1.7000000000e+00"
    assert len(lines) == 3


def test_state_without_nodes_raises(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text(" time vdd#branch\n 0 1e-3\n 1e-9 2e-3\n")

    with pytest.raises(RuntimeError, match="no node voltages"):
        isf.read_state(path)


def fake_settling(monkeypatch, tmp_path, taus):
    """Rings whose frequency recovers with time constant TAUS[band], written as each settling run would."""
    decks = []
    frequency = 1 / PERIOD
    elapsed = {}

    def run(name, body, includes=()):
        decks.append((name, body))
        lines = body.splitlines()
        for index, line in enumerate(lines):
            if not line.startswith("tran "):
                continue
            stop = float(line.split()[2])
            stem = lines[index + 1].split()[1][:-len(".txt")]
            band = int(stem.split("_b")[1].split("_")[0])
            start = elapsed.get(band, 0.0)
            elapsed[band] = start + stop
            tau = taus[band]
            time = np.arange(0, stop + PERIOD / 200, PERIOD / 100)
            absolute = start + time
            phase = frequency * (absolute + 0.2 * tau * np.expm1(-absolute / tau))
            wave = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
            rows = "\n".join(f"{t:.12e} {v:.9f} 1.8" for t, v in zip(time, wave))
            (tmp_path / f"{stem}.txt").write_text("time v(p0) v(vddr)\n" + rows + "\n")
            (tmp_path / f"{stem}_state.txt").write_text(f"time p0 vdd#branch\n0 0.1 0\n{stop:.6e} {wave[-1]:.9f} 0\n")
    monkeypatch.setattr(isf.spice, "run", run)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return decks


def tran_stops(body):
    return [float(line.split()[2]) for line in body.splitlines() if line.startswith("tran ")]


def test_settling_continues_until_the_period_holds(monkeypatch, tmp_path):
    decks = fake_settling(monkeypatch, tmp_path, {5: 8 * PERIOD})

    settling, = isf.settle_rings([(5, 0.9)], PERIOD, 1.8)

    # the window change is 0.13 e^(-k/8) at cycle k, so the last three windows agree from about 63 cycles
    assert settling.runs == 2
    assert 63 < settling.cycles <= 72
    assert settling.change < isf.WINDOW_CHANGE
    assert settling.period == pytest.approx(PERIOD, rel=2e-3)
    assert [name for name, _ in decks] == ["jitter_settle_0", "jitter_settle_b5_1"]
    assert "pulse(0" in decks[0][1] and ".ic" not in decks[0][1]
    assert ".ic v(p0)=" in decks[1][1] and "pulse(0" not in decks[1][1]
    assert tran_stops(decks[0][1]) == [pytest.approx(isf.SETTLE_CYCLES * PERIOD)]
    assert tran_stops(decks[1][1]) == [pytest.approx(isf.MORE_CYCLES * PERIOD)]


def test_first_runs_of_every_band_share_one_deck(monkeypatch, tmp_path):
    # band 6 settles in its first run, band 4 needs one more
    decks = fake_settling(monkeypatch, tmp_path, {6: 2 * PERIOD, 4: 8 * PERIOD})

    fast, slow = isf.settle_rings([(6, 0.75), (4, 1.14)], PERIOD, 1.8)

    assert (fast.runs, slow.runs) == (1, 2)
    assert fast.cycles <= isf.SETTLE_CYCLES < slow.cycles
    assert [name for name, _ in decks] == ["jitter_settle_0", "jitter_settle_b4_1"]
    first = decks[0][1]
    assert len(tran_stops(first)) == 2
    # band 6 is written into the deck, band 4 (code 100) set by alter before its run
    assert re.search(r"^Vb1\s+b1_src\s+0\s+\{vdd\}", first, re.MULTILINE)
    second = first[first.index("destroy all"):]
    for line in ("alter vb0 dc=0", "alter vb1 dc=0", "alter vb2 dc=1.8", "alter vctrl dc=1.14"):
        assert line in second
    assert second.index("alter vctrl") < second.index("tran ")
    assert "Vctrl  vctrl  0  1.14" in decks[1][1] and "Vb2    b2_src    0  {vdd}" in decks[1][1]


def test_ring_that_never_settles_fails(monkeypatch, tmp_path):
    fake_settling(monkeypatch, tmp_path, {5: 200 * PERIOD})

    with pytest.raises(ValueError, match="band 5: the ring has not settled by the end of its 6 settling runs"):
        isf.settle_rings([(5, 0.9)], PERIOD, 1.8)


def test_run_length_holds_the_kicks():
    cycles = isf.LEAD + 2 * isf.KICKS + 3

    assert isf.run_length(PERIOD) == pytest.approx(cycles * isf.SPARE * PERIOD)
    assert isf.run_length(PERIOD) > (isf.LEAD + 2 * isf.KICKS + 1) * PERIOD
