# -----------------------------------------------------------------------------
# test_lock.py    lock test on reference, divider and oscillator edges
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from alfa_lanes.lock import lock_report, nearest_phase_errors

F_REF  = 50e6
N_DIV  = 16
CYCLES = 30


def edge_trains(fdiv_offset=0.0, frequency_error=0.0):
    """Reference, fdiv and oscillator rising edges of a loop at or near lock."""
    ref = 2e-9 + np.arange(CYCLES) / F_REF
    fdiv = ref + fdiv_offset
    vco = 1.1e-9 + np.arange(N_DIV * (CYCLES + 1)) / (N_DIV * F_REF * (1 + frequency_error))
    return ref, fdiv, vco


# -----------------------------------------------------------------------------
# known answers
# -----------------------------------------------------------------------------

def test_ideal_edges_lock():
    report = lock_report(*edge_trains(fdiv_offset=10e-12), N_DIV, F_REF)

    assert report.locked
    assert report.worst_phase_error_s == pytest.approx(10e-12, abs=1e-15)
    assert report.static_phase_offset_s == pytest.approx(10e-12, abs=1e-15)
    assert abs(report.frequency_error) < 1e-9


@pytest.mark.parametrize("offset", [60e-12, -60e-12])
def test_phase_offset_unlocks(offset):
    report = lock_report(*edge_trains(fdiv_offset=offset), N_DIV, F_REF)

    assert not report.locked
    assert report.worst_phase_error_s == pytest.approx(offset, abs=1e-15)
    assert report.static_phase_offset_s == pytest.approx(offset, abs=1e-15)


@pytest.mark.parametrize("error", [2e-4, -2e-4])
def test_frequency_error_unlocks(error):
    report = lock_report(*edge_trains(frequency_error=error), N_DIV, F_REF)

    assert not report.locked
    assert report.frequency_error == pytest.approx(error, rel=1e-3)
    assert report.worst_phase_error_s == pytest.approx(0.0, abs=1e-15)


def test_wrong_divide_ratio_unlocks():
    report = lock_report(*edge_trains(), 15, F_REF)

    assert not report.locked
    assert report.frequency_error == pytest.approx(16 / 15 - 1, rel=1e-9)


def test_falling_fdiv_edges_unlock():
    ref, fdiv, vco = edge_trains()
    report = lock_report(ref, fdiv + 5e-9, vco, N_DIV, F_REF)

    assert not report.locked
    assert report.worst_phase_error_s == pytest.approx(5e-9, rel=1e-9)


@pytest.mark.parametrize("large, small", [(45e-12, -40e-12), (-45e-12, 40e-12)])
@pytest.mark.parametrize("large_first", [True, False])
def test_worst_phase_error_keeps_sign(large, small, large_first):
    ref, fdiv, vco = edge_trains()
    fdiv = fdiv.copy()
    fdiv[-15 if large_first else -5] += large
    fdiv[-5 if large_first else -15] += small
    report = lock_report(ref, fdiv, vco, N_DIV, F_REF)

    assert report.locked
    assert report.worst_phase_error_s == pytest.approx(large, abs=1e-15)
    assert report.static_phase_offset_s == pytest.approx((large + small) / 20, abs=1e-15)


def test_only_last_cycles_count():
    ref, fdiv, vco = edge_trains()
    fdiv = fdiv.copy()
    fdiv[CYCLES - 21] += 500e-12

    assert lock_report(ref, fdiv, vco, N_DIV, F_REF).locked
    assert not lock_report(ref, fdiv, vco, N_DIV, F_REF, cycles=21).locked


def test_tolerances_are_inclusive_bounds():
    ref, fdiv, vco = edge_trains(fdiv_offset=30e-12, frequency_error=5e-5)

    assert lock_report(ref, fdiv, vco, N_DIV, F_REF).locked
    assert not lock_report(ref, fdiv, vco, N_DIV, F_REF, phase_tolerance=20e-12).locked
    assert not lock_report(ref, fdiv, vco, N_DIV, F_REF, frequency_tolerance=2e-5).locked


# -----------------------------------------------------------------------------
# bad input
# -----------------------------------------------------------------------------

def test_too_few_reference_edges_raise():
    ref, fdiv, vco = edge_trains()
    with pytest.raises(ValueError):
        lock_report(ref[:19], fdiv, vco, N_DIV, F_REF)


def test_missing_fdiv_edge_raises():
    ref, fdiv, vco = edge_trains()
    with pytest.raises(ValueError, match="no fdiv edge"):
        lock_report(ref, np.delete(fdiv, -7), vco, N_DIV, F_REF)
    with pytest.raises(ValueError, match="no fdiv edge"):
        lock_report(ref, fdiv[:-1], vco, N_DIV, F_REF)


def test_missing_vco_edges_raise():
    ref, fdiv, vco = edge_trains()
    with pytest.raises(ValueError):
        lock_report(ref, fdiv, vco[vco < ref[-20]], N_DIV, F_REF)
    with pytest.raises(ValueError):
        lock_report(ref, fdiv, [], N_DIV, F_REF)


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
    dict(f_ref=0.0),
    dict(f_ref=np.nan),
    dict(cycles=1),
    dict(cycles=2.5),
    dict(phase_tolerance=-50e-12),
    dict(frequency_tolerance=0.0),
])
def test_bad_arguments_raise(arguments):
    settings = dict(n_div=N_DIV, f_ref=F_REF) | arguments
    with pytest.raises(ValueError):
        lock_report(*edge_trains(), **settings)


def test_nearest_phase_errors_pick_the_nearer_edge_on_either_side():
    reference = np.array([100e-9, 120e-9, 140e-9])
    fdiv = np.array([99.96e-9, 120.03e-9, 139.5e-9, 140.2e-9])
    errors = nearest_phase_errors(reference, fdiv)
    assert errors == pytest.approx([-40e-12, 30e-12, 200e-12], abs=1e-15)


def test_nearest_phase_errors_need_two_fdiv_edges():
    with pytest.raises(ValueError):
        nearest_phase_errors([100e-9], [100e-9])
