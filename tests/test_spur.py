# -----------------------------------------------------------------------------
# test_spur.py    reference spur from edge phase
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from alfa_lanes import spur
from alfa_lanes.lock import lock_report
from alfa_lanes.spur import (UnlockedError, edge_phase, locked_spur_dbc, reference_phase_amplitude,
                             reference_spur_dbc)

F_REF  = 50e6
N_DIV  = 16
CYCLES = 40


def modulated_edges(deviation, n_div=N_DIV, cycles=CYCLES, harmonic=1, phase=0.7, period=None):
    """Rising edges of a clock phase-modulated by DEVIATION radians peak."""
    period = period or 1 / (n_div * F_REF)
    k = np.arange(n_div * cycles + 1)
    theta = deviation * np.sin(2 * np.pi * harmonic * k / n_div + phase)
    return 7.3e-9 + k * period + theta * period / (2 * np.pi)


def narrow_band_dbc(deviation):
    return 20 * np.log10(deviation / 2)


def loop_run(deviation, frequency_error=0.0, cycles=CYCLES):
    """Reference, fdiv and oscillator edges of a loop with a reference spur.

    The modulation repeats every reference period, so fdiv, taken from every
    N-th oscillator edge, keeps a steady phase.
    """
    period = 1 / (N_DIV * F_REF * (1 + frequency_error))
    k = np.arange(N_DIV * (cycles + 2) + 1)
    theta = deviation * np.sin(2 * np.pi * k / N_DIV + 0.7)
    vco = 1.6e-9 + k * period + theta * period / (2 * np.pi)
    fdiv = vco[N_DIV::N_DIV] + 0.4e-9
    reference = fdiv[0] - 15e-12 + np.arange(cycles + 1) / F_REF
    return reference, fdiv, vco


# -----------------------------------------------------------------------------
# known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("n_div", [12, 13, 14, 15, 16])
def test_spur_of_known_deviation(n_div):
    edges = modulated_edges(0.05, n_div=n_div)
    assert reference_spur_dbc(edges, n_div) == pytest.approx(narrow_band_dbc(0.05), abs=0.3)


def test_spur_near_limit():
    edges = modulated_edges(2 * 10 ** (-32 / 20))
    assert reference_spur_dbc(edges, N_DIV) == pytest.approx(-32.0, abs=0.05)


def test_halved_deviation_drops_six_db():
    full = reference_spur_dbc(modulated_edges(0.02), N_DIV)
    half = reference_spur_dbc(modulated_edges(0.01), N_DIV)

    assert full - half == pytest.approx(20 * np.log10(2), abs=0.05)


def test_peak_deviation_in_radians():
    assert reference_phase_amplitude(modulated_edges(0.03), N_DIV) == pytest.approx(0.03, rel=1e-2)


def test_spur_independent_of_period():
    edges = modulated_edges(0.05, period=1.31e-9)
    assert reference_spur_dbc(edges, N_DIV) == pytest.approx(narrow_band_dbc(0.05), abs=0.3)


def test_pure_train_has_no_spur():
    assert reference_spur_dbc(modulated_edges(0.0), N_DIV) < -100


def test_second_harmonic_is_not_reference_spur():
    edges = modulated_edges(0.05, harmonic=2)
    assert reference_spur_dbc(edges, N_DIV) < -80


def test_edge_phase_recovers_modulation():
    edges = modulated_edges(0.05, phase=0.0)
    phase, period = edge_phase(edges)
    expected = 0.05 * np.sin(2 * np.pi * np.arange(edges.size) / N_DIV)

    # The fitted line takes up a small tilt of the sine, 1.2 mrad at the ends.
    assert period == pytest.approx(1 / (N_DIV * F_REF), rel=1e-4)
    np.testing.assert_allclose(phase, expected, rtol=0, atol=2e-3)


# -----------------------------------------------------------------------------
# bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("count", [N_DIV * CYCLES, N_DIV * CYCLES + 2, N_DIV + 1, 0])
def test_wrong_edge_count_raises(count):
    edges = 1e-9 + np.arange(count) * 1.25e-9
    with pytest.raises(ValueError):
        reference_spur_dbc(edges, N_DIV)


@pytest.mark.parametrize("n_div", [0, 1, 16.5, np.nan, True, "16"])
def test_bad_divide_ratio_raises(n_div):
    with pytest.raises(ValueError):
        reference_spur_dbc(modulated_edges(0.05), n_div)


def test_garbled_edges_raise():
    edges = modulated_edges(0.05)

    unsorted = edges.copy()
    unsorted[[10, 11]] = unsorted[[11, 10]]
    with pytest.raises(ValueError):
        reference_spur_dbc(unsorted, N_DIV)

    missing = edges.copy()
    missing[100] = np.nan
    with pytest.raises(ValueError):
        reference_spur_dbc(missing, N_DIV)


# -----------------------------------------------------------------------------
# spur of a locked window
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("deviation", [0.05, 2 * 10 ** (-32 / 20), 0.005])
def test_locked_spur_of_known_deviation(deviation):
    reference, fdiv, vco = loop_run(deviation)
    report = lock_report(reference, fdiv, vco, N_DIV, F_REF)

    assert report.locked
    assert locked_spur_dbc(report, vco) == pytest.approx(narrow_band_dbc(deviation), abs=0.1)


def test_locked_spur_uses_the_lock_window():
    reference, fdiv, vco = loop_run(0.05)
    report = lock_report(reference, fdiv, vco, N_DIV, F_REF, cycles=10)
    first = np.searchsorted(vco, report.window_start_s)
    window = vco[first:first + 9 * N_DIV + 1]

    assert locked_spur_dbc(report, vco) == reference_spur_dbc(window, N_DIV)


@pytest.mark.parametrize("error", [138e-6, -138e-6])
def test_unlocked_run_gives_no_spur(error):
    reference, fdiv, vco = loop_run(0.0, frequency_error=error)
    report = lock_report(reference, fdiv, vco, N_DIV, F_REF)

    assert not report.locked
    with pytest.raises(UnlockedError, match="frequency error"):
        locked_spur_dbc(report, vco)


def test_spur_needs_a_lock_report():
    _, _, vco = loop_run(0.05)
    with pytest.raises(TypeError):
        locked_spur_dbc(True, vco)


def test_zero_deviation_is_no_figure(monkeypatch):
    monkeypatch.setattr(spur, "reference_phase_amplitude", lambda edges, n_div: 0.0)
    with pytest.raises(ValueError, match="no spur figure"):
        reference_spur_dbc(modulated_edges(0.05), N_DIV)


def test_oscillator_edges_ending_in_the_window_raise():
    reference, fdiv, vco = loop_run(0.05)
    report = lock_report(reference, fdiv, vco, N_DIV, F_REF)
    with pytest.raises(ValueError):
        locked_spur_dbc(report, vco[vco < report.window_end_s - 1e-9])


def test_oscillator_edges_of_another_rate_raise():
    reference, fdiv, vco = loop_run(0.05)
    report = lock_report(reference, fdiv, vco, N_DIV, F_REF, cycles=10)
    doubled = np.sort(np.concatenate((vco, (vco[1:] + vco[:-1]) / 2)))
    with pytest.raises(ValueError, match="span"):
        locked_spur_dbc(report, doubled)


def test_garbled_oscillator_edges_raise():
    reference, fdiv, vco = loop_run(0.05)
    report = lock_report(reference, fdiv, vco, N_DIV, F_REF)
    garbled = vco.copy()
    garbled[-40] = np.nan
    with pytest.raises(ValueError):
        locked_spur_dbc(report, garbled)
