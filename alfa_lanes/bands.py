# -----------------------------------------------------------------------------
# bands.py    band overlap, span, step and gain of the ring
# -----------------------------------------------------------------------------

import math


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


def gain(f_low, f_high, v_low, v_high):
    """Mean oscillator gain across the tuning window, in frequency units per volt."""
    if not all(math.isfinite(x) for x in (f_low, f_high, v_low, v_high)):
        raise ValueError("gain needs finite numbers")
    if v_high <= v_low:
        raise ValueError("the high tuning voltage must lie above the low")
    return (f_high - f_low) / (v_high - v_low)
