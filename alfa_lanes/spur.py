# -----------------------------------------------------------------------------
# spur.py    reference spur from oscillator edge times
# -----------------------------------------------------------------------------

import numpy as np

from alfa_lanes.lock import LockReport
from alfa_lanes.measure import divide_ratio, rising_times


class UnlockedError(ValueError):
    """A spur was asked of a window that did not pass the lock test."""


def edge_phase(edges):
    """Phase error in radians of each edge about a least-squares line, and the fitted period."""
    edges = rising_times(edges, "edges", minimum=3)
    index = np.arange(edges.size)

    period, offset = np.polyfit(index, edges, 1)
    timing_error = edges - (offset + period * index)
    return 2 * np.pi * timing_error / period, period


def reference_phase_amplitude(edges, n_div):
    """Peak phase deviation in radians at the reference frequency.

    EDGES must hold n_div * cycles + 1 rising edges, cycles >= 2, so that the
    transform runs over whole reference cycles.
    """
    n_div = divide_ratio(n_div)
    edges = rising_times(edges, "edges", minimum=2 * n_div + 1)
    count = edges.size - 1
    if count % n_div:
        raise ValueError(f"{edges.size} edges are not n_div * cycles + 1 for n_div = {n_div}")

    phase, _ = edge_phase(edges)
    k = np.arange(count)
    amplitude = 2 / count * np.sum(phase[:count] * np.exp(-2j * np.pi * k / n_div))
    return abs(amplitude)


def reference_spur_dbc(edges, n_div):
    """First reference sideband in dBc, by narrow-band FM from the peak phase deviation.

    This reads any edge train. A figure for the loop comes from
    locked_spur_dbc, which takes the edges of a locked window only.
    """
    deviation = reference_phase_amplitude(edges, n_div)
    with np.errstate(divide="ignore"):
        spur = float(20 * np.log10(deviation / 2))
    if not np.isfinite(spur):
        raise ValueError(f"a phase deviation of {deviation} rad gives no spur figure")
    return spur


def locked_spur_dbc(report, vco_edges):
    """Reference spur over the whole reference periods of a locked window.

    REPORT is the lock test of the same run. The window's oscillator edges
    are taken from the first at or after its first reference edge.
    """
    if not isinstance(report, LockReport):
        raise TypeError("the spur needs the lock report of its run")
    if not report.locked:
        raise UnlockedError("no spur from an unlocked window: " + "; ".join(report.reasons))

    vco_edges = rising_times(vco_edges, "vco_edges")
    cycles = report.cycles - 1
    count = report.n_div * cycles + 1
    first = int(np.searchsorted(vco_edges, report.window_start_s))
    edges = vco_edges[first:first + count]
    if edges.size < count:
        raise ValueError(f"{edges.size} oscillator edges from the lock window's start, {count} needed")

    # the edges must be the locked oscillator's, N to each reference period
    span = (edges[-1] - edges[0]) * report.f_ref
    if abs(span - cycles) > 0.5 / report.n_div:
        raise ValueError(f"{count} oscillator edges span {span:.3f} reference periods, not {cycles}")
    return reference_spur_dbc(edges, report.n_div)
