# -----------------------------------------------------------------------------
# spur.py    reference spur from oscillator edge times
# -----------------------------------------------------------------------------

import numpy as np

from alfa_lanes.measure import rising_times


def divide_ratio(n_div):
    if isinstance(n_div, bool) or int(n_div) != n_div or n_div < 2:
        raise ValueError("n_div must be an integer of 2 or more")
    return int(n_div)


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
    """First reference sideband in dBc, by narrow-band FM from the peak phase deviation."""
    deviation = reference_phase_amplitude(edges, n_div)
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(deviation / 2))
