# -----------------------------------------------------------------------------
# test_lock.py    lock test on reference, divider and oscillator edges
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from alfa_lanes.lock import lock_report, nearest_phase_errors

F_REF  = 50e6
PERIOD = 1 / F_REF
N_DIV  = 16
EDGES  = 30
WINDOW = 20
START  = 2e-9
DELAY  = 0.4e-9


def edge_trains(errors=0.0, frequency_error=0.0, edges=EDGES):
    """Reference, fdiv and oscillator rising edges, fdiv ERRORS after each reference edge.

    The oscillator runs FREQUENCY_ERROR off N x F_REF from a reference period
    before the first reference edge to one after the last.
    """
    index = np.arange(edges)
    reference = START + index * PERIOD
    fdiv = reference + np.broadcast_to(errors, reference.shape)
    count = np.arange(-N_DIV, N_DIV * (edges + 1))
    vco = START - DELAY + count * PERIOD / (N_DIV * (1 + frequency_error))
    return reference, fdiv, vco


def creep(frequency_error, end, edges=EDGES):
    """Phase errors of an oscillator FREQUENCY_ERROR off, ending at END."""
    step = PERIOD * frequency_error / (1 + frequency_error)
    return end + (edges - 1 - np.arange(edges)) * step


def has_reason(report, words):
    return any(words in reason for reason in report.reasons)


# -----------------------------------------------------------------------------
# locked
# -----------------------------------------------------------------------------

def test_steady_offset_locks():
    report = lock_report(*edge_trains(errors=10e-12), N_DIV, F_REF)

    assert report.locked
    assert report.reasons == ()
    assert report.worst_phase_error_s == pytest.approx(10e-12, abs=1e-15)
    assert report.static_phase_offset_s == pytest.approx(10e-12, abs=1e-15)
    assert report.drift_s == pytest.approx(0.0, abs=1e-15)
    assert abs(report.frequency_error) < 1e-9
    assert (report.fdiv_count_errors, report.vco_count_errors) == (0, 0)
    assert report.window_start_s == pytest.approx(START + (EDGES - WINDOW) * PERIOD)
    assert report.window_end_s == pytest.approx(START + (EDGES - 1) * PERIOD)


@pytest.mark.parametrize("large, small", [(45e-12, -40e-12), (-45e-12, 40e-12)])
@pytest.mark.parametrize("large_first", [True, False])
def test_worst_phase_error_keeps_sign(large, small, large_first):
    errors = np.zeros(EDGES)
    errors[-8 if large_first else -3] = large
    errors[-3 if large_first else -8] = small
    report = lock_report(*edge_trains(errors), N_DIV, F_REF)

    assert report.locked
    assert report.worst_phase_error_s == pytest.approx(large, abs=1e-15)
    assert report.static_phase_offset_s == pytest.approx((large + small) / WINDOW, abs=1e-15)
    assert report.drift_s == pytest.approx((large + small) / (WINDOW // 2), abs=1e-15)


@pytest.mark.parametrize("step, locked", [
    (4.9e-12, True), (5.1e-12, False), (-4.9e-12, True), (-5.1e-12, False)])
def test_drift_limit(step, locked):
    errors = np.where(np.arange(EDGES) >= EDGES - WINDOW // 2, step, 0.0)
    report = lock_report(*edge_trains(errors), N_DIV, F_REF)

    assert report.locked is locked
    assert report.drift_s == pytest.approx(step, abs=1e-15)


@pytest.mark.parametrize("offset, locked", [
    (49.9e-12, True), (50.1e-12, False), (-49.9e-12, True), (-50.1e-12, False)])
def test_phase_limit(offset, locked):
    report = lock_report(*edge_trains(errors=offset), N_DIV, F_REF)

    assert report.locked is locked
    assert report.worst_phase_error_s == pytest.approx(offset, abs=1e-15)
    assert report.drift_s == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("error, locked", [
    (0.9e-4, True), (1.1e-4, False), (-0.9e-4, True), (-1.1e-4, False)])
def test_frequency_limit(error, locked):
    # the oscillator alone is moved, so that only its frequency is off
    report = lock_report(*edge_trains(frequency_error=error), N_DIV, F_REF)

    assert report.locked is locked
    assert report.frequency_error == pytest.approx(error, rel=1e-3)
    assert has_reason(report, "frequency error") is not locked


def test_window_length_is_a_parameter():
    errors = np.zeros(EDGES)
    errors[-11] = 500e-12

    assert lock_report(*edge_trains(errors), N_DIV, F_REF, cycles=10).locked
    report = lock_report(*edge_trains(errors), N_DIV, F_REF, cycles=11)
    assert not report.locked
    assert report.reasons == (report.reasons[0],) and has_reason(report, "phase error")
    assert report.worst_phase_error_s == pytest.approx(500e-12, abs=1e-15)


def test_reference_edges_at_the_end_of_the_run_are_dropped():
    reference, fdiv, vco = edge_trains(errors=20e-12)
    late = reference[-1] + PERIOD
    report = lock_report(np.append(reference, late), fdiv, vco[vco < late + 0.3 * PERIOD], N_DIV, F_REF)

    assert report.locked
    assert report.window_end_s == pytest.approx(reference[-1])


# -----------------------------------------------------------------------------
# the review's unlocked cases
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("error", [90e-6, -90e-6])
def test_creep_of_90_ppm_unlocks(error):
    errors = creep(error, end=0.0) - creep(error, end=0.0)[-WINDOW:].mean()
    report = lock_report(*edge_trains(errors, error), N_DIV, F_REF)

    assert not report.locked
    assert report.reasons == (report.reasons[0],) and has_reason(report, "phase drifts")
    assert report.drift_s == pytest.approx(-10 * PERIOD * error, rel=1e-3)
    assert report.frequency_error == pytest.approx(error, rel=1e-3)
    assert abs(report.worst_phase_error_s) == pytest.approx(9.5 * PERIOD * abs(error), rel=1e-3)


def test_creep_of_95_ppm_ending_at_30_ps_unlocks():
    report = lock_report(*edge_trains(creep(-95e-6, end=30e-12), -95e-6), N_DIV, F_REF)

    assert not report.locked
    assert report.reasons == (report.reasons[0],) and has_reason(report, "phase drifts")
    assert report.worst_phase_error_s == pytest.approx(30e-12, abs=1e-15)
    assert report.drift_s == pytest.approx(10 * PERIOD * 95e-6, rel=1e-3)
    assert report.frequency_error == pytest.approx(-95e-6, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_wander_caught_at_its_zero_crossing_unlocks(sign):
    # 300 ps over an 8 us period stays within 45 ps across the window
    index = np.arange(EDGES)
    centre = EDGES - (WINDOW + 1) / 2
    errors = sign * 300e-12 * np.sin(2 * np.pi * (index - centre) * PERIOD / 8e-6)
    report = lock_report(*edge_trains(errors), N_DIV, F_REF)
    expected = errors[-WINDOW // 2:].mean() - errors[-WINDOW:-WINDOW // 2].mean()

    assert not report.locked
    assert report.reasons == (report.reasons[0],) and has_reason(report, "phase drifts")
    assert abs(report.worst_phase_error_s) < 50e-12
    assert report.drift_s == pytest.approx(expected, rel=1e-6)
    assert sign * report.drift_s > 40e-12


def test_second_fdiv_edge_after_each_real_one_unlocks():
    reference, fdiv, vco = edge_trains(errors=10e-12)
    report = lock_report(reference, np.sort(np.concatenate((fdiv, fdiv + 10e-9))), vco, N_DIV, F_REF)

    assert not report.locked
    assert report.worst_phase_error_s == pytest.approx(10e-12, abs=1e-15)
    assert report.fdiv_count_errors == WINDOW
    assert report.vco_count_errors == 2 * WINDOW - 1
    assert has_reason(report, "fdiv edge") and has_reason(report, "oscillator edges")


@pytest.mark.parametrize("position", [-15, -2])
def test_one_extra_fdiv_edge_unlocks(position):
    reference, fdiv, vco = edge_trains(errors=10e-12)
    extra = np.sort(np.append(fdiv, fdiv[position] + 7e-9))
    report = lock_report(reference, extra, vco, N_DIV, F_REF)

    assert not report.locked
    assert (report.fdiv_count_errors, report.vco_count_errors) == (1, 2)


def test_missing_fdiv_edge_unlocks():
    reference, fdiv, vco = edge_trains(errors=10e-12)
    report = lock_report(reference, np.delete(fdiv, -7), vco, N_DIV, F_REF)

    assert not report.locked
    assert report.worst_phase_error_s == pytest.approx(10e-12 - PERIOD, abs=1e-15)
    assert (report.fdiv_count_errors, report.vco_count_errors) == (1, 1)


def test_fdiv_ending_before_the_window_unlocks():
    reference, fdiv, vco = edge_trains()
    report = lock_report(reference, fdiv[:-WINDOW], vco, N_DIV, F_REF)

    assert not report.locked
    assert (report.fdiv_count_errors, report.vco_count_errors) == (WINDOW, WINDOW - 1)
    assert has_reason(report, "no fdiv period")


def test_wrong_divide_ratio_unlocks():
    report = lock_report(*edge_trains(), 15, F_REF)

    assert not report.locked
    assert report.frequency_error == pytest.approx(16 / 15 - 1, rel=1e-9)
    assert report.vco_count_errors == WINDOW - 1


def test_offset_of_138_ppm_unlocks():
    report = lock_report(*edge_trains(frequency_error=138e-6), N_DIV, F_REF)

    assert not report.locked
    assert has_reason(report, "frequency error")


# -----------------------------------------------------------------------------
# bad input
# -----------------------------------------------------------------------------

def test_too_few_reference_edges_raise():
    reference, fdiv, vco = edge_trains()
    with pytest.raises(ValueError):
        lock_report(reference[:WINDOW - 1], fdiv, vco, N_DIV, F_REF)


def test_missing_reference_edge_raises():
    reference, fdiv, vco = edge_trains()
    with pytest.raises(ValueError, match="missing"):
        lock_report(np.delete(reference, -5), fdiv, vco, N_DIV, F_REF)


def test_wrong_reference_frequency_raises():
    with pytest.raises(ValueError, match="f_ref"):
        lock_report(*edge_trains(), N_DIV, 40e6)


def test_oscillator_edges_not_covering_the_window_raise():
    reference, fdiv, vco = edge_trains()
    with pytest.raises(ValueError):
        lock_report(reference, fdiv, vco[vco > reference[-WINDOW]], N_DIV, F_REF)
    with pytest.raises(ValueError):
        lock_report(reference, fdiv, vco[vco < reference[-WINDOW]], N_DIV, F_REF)
    with pytest.raises(ValueError):
        lock_report(reference, fdiv, [], N_DIV, F_REF)


def test_no_fdiv_edges_raise():
    reference, _, vco = edge_trains()
    with pytest.raises(ValueError):
        lock_report(reference, [], vco, N_DIV, F_REF)


@pytest.mark.parametrize("which", [0, 1, 2])
def test_garbled_edges_raise(which):
    trains = [train.copy() for train in edge_trains()]
    trains[which][-3] = np.nan
    with pytest.raises(ValueError):
        lock_report(*trains, N_DIV, F_REF)

    trains = [train.copy() for train in edge_trains()]
    trains[which][[-3, -2]] = trains[which][[-2, -3]]
    with pytest.raises(ValueError):
        lock_report(*trains, N_DIV, F_REF)


@pytest.mark.parametrize("arguments", [
    dict(n_div=0),
    dict(n_div=16.5),
    dict(n_div=True),
    dict(f_ref=0.0),
    dict(f_ref=np.nan),
    dict(cycles=3),
    dict(cycles=20.5),
    dict(cycles=True),
    dict(phase_tolerance=-50e-12),
    dict(frequency_tolerance=0.0),
    dict(drift_tolerance=np.inf),
])
def test_bad_arguments_raise(arguments):
    settings = dict(n_div=N_DIV, f_ref=F_REF) | arguments
    with pytest.raises(ValueError):
        lock_report(*edge_trains(), **settings)


# -----------------------------------------------------------------------------
# edge pairing
# -----------------------------------------------------------------------------

def test_nearest_phase_errors_pick_the_nearer_edge_on_either_side():
    reference = np.array([100e-9, 120e-9, 140e-9])
    fdiv = np.array([99.96e-9, 120.03e-9, 139.5e-9, 140.2e-9])
    errors = nearest_phase_errors(reference, fdiv)
    assert errors == pytest.approx([-40e-12, 30e-12, 200e-12], abs=1e-15)


def test_nearest_phase_errors_of_one_fdiv_edge():
    errors = nearest_phase_errors([100e-9, 120e-9], [119.9e-9])
    assert errors == pytest.approx([19.9e-9, -0.1e-9], abs=1e-15)


def test_nearest_phase_errors_need_an_fdiv_edge():
    with pytest.raises(ValueError):
        nearest_phase_errors([100e-9], [])
