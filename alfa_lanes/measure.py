# -----------------------------------------------------------------------------
# measure.py    frequency, settling and edge measurements
# -----------------------------------------------------------------------------

import numpy as np


def finite_number(value, name):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, not a flag")
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} must be a finite number")
    return value


def positive_number(value, name):
    value = finite_number(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive")
    return value


def divide_ratio(n_div):
    if isinstance(n_div, (bool, str)) or not np.isfinite(n_div) or int(n_div) != n_div or n_div < 2:
        raise ValueError("n_div must be an integer of 2 or more")
    return int(n_div)


def rising_times(times, name, minimum=2):
    """TIMES as a checked 1-D array that rises strictly."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < minimum:
        raise ValueError(f"{name} must be a 1-D array of {minimum} or more values")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{name} holds NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return times


def waveform(time, value):
    """TIME and VALUE as checked arrays of one sampled signal."""
    time = rising_times(time, "time")
    value = np.asarray(value, dtype=float)
    if value.shape != time.shape:
        raise ValueError("time and value must have the same length")
    if not np.all(np.isfinite(value)):
        raise ValueError("waveform holds NaN or infinity")
    return time, value


def crossings(time, value, level, rising=True, minimum=1):
    """Times at which VALUE crosses LEVEL, by linear interpolation.

    Fewer than MINIMUM crossings raise, so a signal that never switches
    cannot pass as one with no edges to check. Pass minimum=0 where an
    empty result is a valid answer.
    """
    time, value = waveform(time, value)
    level = finite_number(level, "level")
    if isinstance(minimum, bool) or int(minimum) != minimum or minimum < 0:
        raise ValueError("minimum must be a count of 0 or more")

    above = value >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size < minimum:
        direction = "rising" if rising else "falling"
        raise ValueError(f"{index.size} {direction} crossings of {level:g}, {int(minimum)} or more needed")

    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency_hz(edges):
    """Mean frequency of a train of edges of one direction."""
    edges = rising_times(edges, "edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def settling_time(time, value, final, tolerance, start=0.0, hold=0.0):
    """Time from START after which VALUE stays within TOLERANCE of FINAL.

    The waveform must then stay inside for HOLD seconds or more before it
    ends, since a last sample that has just entered the band shows nothing.
    """
    time, value = waveform(time, value)
    final = finite_number(final, "final")
    tolerance = positive_number(tolerance, "tolerance")
    start = finite_number(start, "start")
    hold = finite_number(hold, "hold")
    if hold < 0:
        raise ValueError("hold must not be negative")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the waveform")

    error = np.abs(value - final)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise ValueError("too few samples after start")

    outside = np.flatnonzero(after & (error > tolerance))
    if outside.size == 0:
        entry = start
    else:
        last = outside[-1]
        if last == time.size - 1:
            raise ValueError("the waveform has not settled by its end")

        # last entry into the band, interpolated
        share = (error[last] - tolerance) / (error[last] - error[last + 1])
        entry = time[last] + share * (time[last + 1] - time[last])

    if time[-1] - entry < hold:
        raise ValueError(f"the waveform is inside the band for only {time[-1] - entry:.3g} s before its end")
    return entry - start
