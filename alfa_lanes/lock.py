# -----------------------------------------------------------------------------
# lock.py    lock test from reference, divider and oscillator edges
# -----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from alfa_lanes.measure import frequency_hz, positive_number, rising_times
from alfa_lanes.spur import divide_ratio


@dataclass(frozen=True)
class LockReport:
    locked:                bool
    worst_phase_error_s:   float
    frequency_error:       float
    static_phase_offset_s: float


def nearest_phase_errors(ref_edges, fdiv_edges):
    """fdiv minus reference time for the nearest fdiv edge to each reference edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fdiv_edges = np.asarray(fdiv_edges, dtype=float)
    if fdiv_edges.size < 2:
        raise ValueError("pairing needs two or more fdiv edges")
    nearest = np.clip(np.searchsorted(fdiv_edges, ref_edges), 1, fdiv_edges.size - 1)
    before = fdiv_edges[nearest - 1] - ref_edges
    after = fdiv_edges[nearest] - ref_edges
    return np.where(np.abs(before) <= np.abs(after), before, after)


def paired_phase_errors(ref_edges, fdiv_edges, f_ref):
    """Nearest-edge phase errors, each within half a reference period."""
    error = nearest_phase_errors(ref_edges, fdiv_edges)
    if np.any(np.abs(error) >= 0.5 / f_ref):
        raise ValueError("a reference edge has no fdiv edge within half a reference period")
    return error


def lock_report(ref_edges, fdiv_edges, vco_edges, n_div, f_ref, cycles=20,
                phase_tolerance=50e-12, frequency_tolerance=1e-4):
    """Lock over the last CYCLES reference edges, by phase and by oscillator frequency."""
    n_div = divide_ratio(n_div)
    f_ref = positive_number(f_ref, "f_ref")
    phase_tolerance = positive_number(phase_tolerance, "phase_tolerance")
    frequency_tolerance = positive_number(frequency_tolerance, "frequency_tolerance")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 2:
        raise ValueError("cycles must be an integer of 2 or more")

    ref_edges = rising_times(ref_edges, "ref_edges", minimum=int(cycles))[-int(cycles):]
    fdiv_edges = rising_times(fdiv_edges, "fdiv_edges")
    vco_edges = rising_times(vco_edges, "vco_edges")

    # phase at each reference edge
    error = paired_phase_errors(ref_edges, fdiv_edges, f_ref)
    worst = error[np.argmax(np.abs(error))]

    # oscillator frequency over the same span
    span = vco_edges[(vco_edges >= ref_edges[0]) & (vco_edges <= ref_edges[-1])]
    if span.size < 2:
        raise ValueError("fewer than two vco edges between the first and last reference edge")
    frequency_error = frequency_hz(span) / (n_div * f_ref) - 1

    locked = bool(abs(worst) <= phase_tolerance and abs(frequency_error) <= frequency_tolerance)
    return LockReport(locked, float(worst), float(frequency_error), float(np.mean(error)))
