# -----------------------------------------------------------------------------
# bands.py    band overlap, span, step and gain of the ring
# -----------------------------------------------------------------------------

import math

import numpy as np

from alfa_lanes.measure import finite_number, rising_times


def _band(low, high):
    if not (math.isfinite(low) and math.isfinite(high)):
        raise ValueError("band edges must be finite")
    if low <= 0:
        raise ValueError("a band's low frequency must be positive")
    if high < low:
        raise ValueError("a band's high frequency lies below its low")
    return low, high


def span(low, high):
    """Highest over lowest frequency of one band."""
    low, high = _band(low, high)
    return high / low


def step(mid, mid_next):
    """Ratio of the next band's frequency to this band's, at one tuning voltage."""
    if not (math.isfinite(mid) and math.isfinite(mid_next)) or mid <= 0 or mid_next <= 0:
        raise ValueError("band frequencies must be positive")
    return mid_next / mid


def overlap_pct(low, high, low_next, high_next):
    """Overlap of a band with the next, as a share of the wider of the two."""
    low, high = _band(low, high)
    low_next, high_next = _band(low_next, high_next)
    width = max(high - low, high_next - low_next)
    if width <= 0:
        raise ValueError("both bands have zero width")
    return (min(high, high_next) - max(low, low_next)) / width * 100


# -----------------------------------------------------------------------------
# Frequency of one window
# -----------------------------------------------------------------------------

def settled_frequency(edges, start, stop, settle=1, minimum=2, spread=0.003):
    """Mean frequency of the rising edges between START and STOP.

    The first SETTLE periods in the window are dropped. At least MINIMUM
    periods must remain, and none may differ from their mean by more than
    SPREAD of it, or the window has not settled.
    """
    edges = np.asarray(edges, dtype=float)
    start, stop = finite_number(start, "start"), finite_number(stop, "stop")
    if not stop > start:
        raise ValueError("the window must end after it starts")
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size:
        inside = rising_times(inside, "edges", minimum=1)
    kept = inside[settle:]
    if kept.size < minimum + 1:
        raise ValueError(f"{kept.size - 1 if kept.size else 0} settled periods between "
                         f"{start:.4g} s and {stop:.4g} s, {minimum} needed")

    periods = np.diff(kept)
    mean = float(np.mean(periods))
    if np.max(np.abs(periods - mean)) > spread * mean:
        raise ValueError(f"the periods between {start:.4g} s and {stop:.4g} s still move "
                         f"by {np.ptp(periods) / mean * 100:.2f} %")
    return 1 / mean


# -----------------------------------------------------------------------------
# Lock point
# -----------------------------------------------------------------------------

def lock_point(voltages, frequencies, target):
    """Tuning voltage at which a band gives TARGET, and the slope df/dv there.

    A quadratic is laid through the three measured points nearest the
    target, so the slope is local and not the mean over the window.
    """
    voltages = rising_times(voltages, "tuning voltages", minimum=3)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != voltages.shape or not np.all(np.isfinite(frequencies)):
        raise ValueError("each tuning voltage needs one finite frequency")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("the band's frequency does not rise with the tuning voltage")
    target = finite_number(target, "target")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError(f"{target:.4g} lies outside the band, {frequencies[0]:.4g} to {frequencies[-1]:.4g}")

    # the bracketing pair and the nearer of its outer neighbours
    upper = min(max(int(np.searchsorted(frequencies, target)), 1), voltages.size - 1)
    lower = upper - 1
    estimate = np.interp(target, frequencies, voltages)
    outer = [index for index in (lower - 1, upper + 1) if 0 <= index < voltages.size]
    third = min(outer, key=lambda index: abs(voltages[index] - estimate))
    chosen = sorted((lower, upper, third))
    fit = np.polyfit(voltages[chosen], frequencies[chosen], 2)

    low, high = voltages[lower], voltages[upper]
    margin = 1e-9 * (high - low)
    roots = [root.real for root in np.roots(fit - np.array([0.0, 0.0, target]))
             if abs(root.imag) <= margin and low - margin <= root.real <= high + margin]
    if not roots:
        raise ValueError(f"the curve through the points does not reach {target:.4g} between {low} and {high} V")
    vctrl = min(max(roots[0], low), high)
    slope = float(np.polyval(np.polyder(fit), vctrl))
    if slope <= 0:
        raise ValueError(f"the band does not rise at {vctrl:.3f} V")
    return float(vctrl), slope
