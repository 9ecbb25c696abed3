# -----------------------------------------------------------------------------
# lock.py    lock test from reference, divider and oscillator edges
# -----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from alfa_lanes.measure import divide_ratio, frequency_hz, positive_number, rising_times

PHASE_TOLERANCE     = 50e-12
DRIFT_TOLERANCE     = 5e-12
FREQUENCY_TOLERANCE = 1e-4
LOCK_CYCLES         = 20

# reference periods may depart this far from 1/f_ref before the input is refused
REFERENCE_SPACING   = 0.01


@dataclass(frozen=True)
class LockReport:
    locked:                bool
    worst_phase_error_s:   float
    frequency_error:       float
    static_phase_offset_s: float
    drift_s:               float
    fdiv_count_errors:     int
    vco_count_errors:      int
    reasons:               tuple
    n_div:                 int
    f_ref:                 float
    cycles:                int
    window_start_s:        float
    window_end_s:          float


def nearest_phase_errors(ref_edges, fdiv_edges):
    """fdiv minus reference time for the nearest fdiv edge to each reference edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fdiv_edges = np.asarray(fdiv_edges, dtype=float)
    if fdiv_edges.ndim != 1 or fdiv_edges.size < 1:
        raise ValueError("pairing needs one or more fdiv edges")
    if fdiv_edges.size == 1:
        return fdiv_edges[0] - ref_edges
    nearest = np.clip(np.searchsorted(fdiv_edges, ref_edges), 1, fdiv_edges.size - 1)
    before = fdiv_edges[nearest - 1] - ref_edges
    after = fdiv_edges[nearest] - ref_edges
    return np.where(np.abs(before) <= np.abs(after), before, after)


def reference_slots(ref_edges):
    """Bounds of one reference period centred on each reference edge."""
    middles = (ref_edges[:-1] + ref_edges[1:]) / 2
    first = ref_edges[0] - (ref_edges[1] - ref_edges[0]) / 2
    last = ref_edges[-1] + (ref_edges[-1] - ref_edges[-2]) / 2
    return np.concatenate(([first], middles, [last]))


def edges_between(edges, bounds):
    """Edges in each half-open interval [bounds[k], bounds[k + 1])."""
    return np.diff(np.searchsorted(edges, bounds, side="left"))


def lock_window(ref_edges, vco_edges, cycles, f_ref):
    """The last CYCLES reference edges with oscillator edges half a period either side.

    Reference edges in the last half period of the oscillator data are
    dropped, because their fdiv edge may lie beyond the end of the run.
    """
    half = 0.5 / f_ref
    usable = ref_edges[ref_edges + half <= vco_edges[-1]]
    if usable.size < cycles:
        raise ValueError(f"{usable.size} reference edges end half a period before the oscillator edges,"
                         f" {cycles} needed")
    window = usable[-cycles:]
    if vco_edges[0] > window[0] - half:
        raise ValueError("the oscillator edges start inside the lock window")

    periods = np.diff(window) * f_ref
    if np.any(np.abs(periods - 1) > REFERENCE_SPACING):
        raise ValueError(f"reference periods of {periods.min():.4f} to {periods.max():.4f} / f_ref:"
                         " an edge is missing or f_ref is wrong")
    return window


def lock_report(ref_edges, fdiv_edges, vco_edges, n_div, f_ref, cycles=LOCK_CYCLES,
                phase_tolerance=PHASE_TOLERANCE, frequency_tolerance=FREQUENCY_TOLERANCE,
                drift_tolerance=DRIFT_TOLERANCE):
    """Lock over the last CYCLES reference edges.

    Locked needs every phase error within PHASE_TOLERANCE, the mean phase of
    the window's second half within DRIFT_TOLERANCE of its first half's,
    exactly one fdiv edge in the reference period centred on each reference
    edge, N_DIV oscillator edges in every fdiv period, and the oscillator
    frequency within FREQUENCY_TOLERANCE of N_DIV x F_REF.
    """
    n_div = divide_ratio(n_div)
    f_ref = positive_number(f_ref, "f_ref")
    phase_tolerance = positive_number(phase_tolerance, "phase_tolerance")
    frequency_tolerance = positive_number(frequency_tolerance, "frequency_tolerance")
    drift_tolerance = positive_number(drift_tolerance, "drift_tolerance")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 4:
        raise ValueError("cycles must be an integer of 4 or more")
    cycles = int(cycles)

    ref_edges = rising_times(ref_edges, "ref_edges", minimum=cycles)
    fdiv_edges = rising_times(fdiv_edges, "fdiv_edges", minimum=1)
    vco_edges = rising_times(vco_edges, "vco_edges")
    window = lock_window(ref_edges, vco_edges, cycles, f_ref)
    reasons = []

    # phase at each reference edge
    error = nearest_phase_errors(window, fdiv_edges)
    worst_index = int(np.argmax(np.abs(error)))
    worst = float(error[worst_index])
    if abs(worst) > phase_tolerance:
        reasons.append(f"phase error {worst * 1e12:.1f} ps at {window[worst_index] * 1e6:.4f} us,"
                       f" beyond {phase_tolerance * 1e12:.0f} ps")

    # stationary phase: two half windows
    half = cycles // 2
    drift = float(np.mean(error[-half:]) - np.mean(error[-2 * half:-half]))
    if abs(drift) > drift_tolerance:
        reasons.append(f"phase drifts {drift * 1e12:.1f} ps between the half windows,"
                       f" beyond {drift_tolerance * 1e12:.0f} ps")

    # one fdiv edge per reference period
    slots = reference_slots(window)
    fdiv_counts = edges_between(fdiv_edges, slots)
    fdiv_bad = np.flatnonzero(fdiv_counts != 1)
    if fdiv_bad.size:
        reasons.append(f"{fdiv_bad.size} reference periods without exactly one fdiv edge"
                       f" (first at {window[fdiv_bad[0]] * 1e6:.4f} us with {fdiv_counts[fdiv_bad[0]]})")

    # N oscillator edges per fdiv period
    inside = fdiv_edges[(fdiv_edges >= slots[0]) & (fdiv_edges < slots[-1])]
    vco_counts = edges_between(vco_edges, inside)
    vco_bad = np.flatnonzero(vco_counts != n_div)
    if inside.size < 2:
        reasons.append(f"{inside.size} fdiv edges in the window, so no fdiv period to count")
    elif vco_bad.size:
        reasons.append(f"{vco_bad.size} fdiv periods without {n_div} oscillator edges"
                       f" (first at {inside[vco_bad[0]] * 1e6:.4f} us with {vco_counts[vco_bad[0]]})")
    vco_errors = int(vco_bad.size) if inside.size >= 2 else cycles - 1

    # oscillator frequency over the window
    span = vco_edges[(vco_edges >= window[0]) & (vco_edges <= window[-1])]
    frequency_error = float(frequency_hz(span) / (n_div * f_ref) - 1)
    if abs(frequency_error) > frequency_tolerance:
        reasons.append(f"frequency error {frequency_error * 1e6:.1f} ppm,"
                       f" beyond {frequency_tolerance * 1e6:.0f} ppm")

    return LockReport(locked=not reasons, worst_phase_error_s=worst, frequency_error=frequency_error,
                      static_phase_offset_s=float(np.mean(error)), drift_s=drift,
                      fdiv_count_errors=int(fdiv_bad.size), vco_count_errors=vco_errors,
                      reasons=tuple(reasons), n_div=n_div, f_ref=f_ref, cycles=cycles,
                      window_start_s=float(window[0]), window_end_s=float(window[-1]))
