# -----------------------------------------------------------------------------
# measure.py    frequency, settling and edge measurements
# -----------------------------------------------------------------------------

import numpy as np


def finite_number(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} must be a finite number")
    return value


def positive_number(value, name):
    value = finite_number(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive")
    return value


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


def crossings(time, value, level, rising=True):
    """Times at which VALUE crosses LEVEL, by linear interpolation."""
    time, value = waveform(time, value)
    level = finite_number(level, "level")

    above = value >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency_hz(edges):
    """Mean frequency of a train of edges of one direction."""
    edges = rising_times(edges, "edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def settling_time(time, value, final, tolerance, start=0.0):
    """Time from START after which VALUE stays within TOLERANCE of FINAL."""
    time, value = waveform(time, value)
    final = finite_number(final, "final")
    tolerance = positive_number(tolerance, "tolerance")
    start = finite_number(start, "start")
    if not time[0] <= start < time[-1]:
        raise ValueError("start lies outside the waveform")

    error = np.abs(value - final)
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise ValueError("too few samples after start")

    outside = np.flatnonzero(after & (error > tolerance))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError("the waveform has not settled by its end")

    # last entry into the band, interpolated
    share = (error[last] - tolerance) / (error[last] - error[last + 1])
    return time[last] + share * (time[last + 1] - time[last]) - start
