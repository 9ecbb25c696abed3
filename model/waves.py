# -----------------------------------------------------------------------------
# waves.py    block-run measurements on edges and waveforms
# -----------------------------------------------------------------------------

import numpy as np

from alfa_lanes import measure


def hold_frequencies(edges, starts, ends, periods=2):
    """Frequency over the last PERIODS whole periods inside each hold."""
    edges = measure.rising_times(edges, "oscillator edges")
    frequencies = []
    for start, end in zip(starts, ends):
        inside = edges[(edges > start) & (edges <= end)]
        if inside.size < periods + 1:
            raise ValueError(f"{inside.size} edges from {start * 1e9:.2f} to {end * 1e9:.2f} ns, "
                             f"{periods + 1} needed")
        frequencies.append(periods / (inside[-1] - inside[-1 - periods]))
    return np.array(frequencies)


def start_time(edges, enable, end, frequency, tolerance=0.01):
    """Time from ENABLE to the first edge after which every period up to END is within TOLERANCE."""
    edges = measure.rising_times(edges, "oscillator edges")
    first = edges[(edges > enable) & (edges <= end)]
    if first.size < 3:
        raise ValueError("fewer than three oscillator edges after the enable")
    wrong = np.flatnonzero(np.abs(np.diff(first) * frequency - 1) > tolerance)
    if wrong.size and wrong[-1] + 1 >= first.size - 1:
        raise ValueError("the oscillator has not settled by the end of its first hold")
    return float((first[wrong[-1] + 1] if wrong.size else first[0]) - enable)


def settling_time(time, value, start, end, target, share=0.01):
    """Time after START at which VALUE last leaves a band of SHARE of its step around its end value.

    The end value must lie within that band of TARGET.
    """
    time, value = measure.waveform(time, value)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise ValueError("the window holds fewer than three samples")
    before = float(np.interp(start, time, value))
    final = float(value[inside][-1])
    step = abs(final - before)
    if step == 0:
        raise ValueError("the value does not move in the window")
    if abs(final - target) > share * step:
        raise ValueError(f"the value ends at {final:.4g} against a target of {target:.4g}")
    outside = inside & (np.abs(value - final) > share * step)
    return float(time[outside][-1] - start) if outside.any() else 0.0


def reset_pulse(time, up, down, threshold):
    """Overlap of the last up and down pulses, both high at once."""
    up_rise = measure.crossings(time, up, threshold)
    up_fall = measure.crossings(time, up, threshold, rising=False)
    down_rise = measure.crossings(time, down, threshold)
    down_fall = measure.crossings(time, down, threshold, rising=False)
    up_fall = up_fall[up_fall > up_rise[-1]]
    down_fall = down_fall[down_fall > down_rise[-1]]
    if up_fall.size == 0 or down_fall.size == 0:
        raise ValueError("the last up or down pulse does not end")
    overlap = min(up_fall[0], down_fall[0]) - max(up_rise[-1], down_rise[-1])
    if overlap <= 0:
        raise ValueError("up and down never overlap, so there is no reset pulse")
    return float(overlap)


def divider_delay(clock_edges, fdiv_edges, modulus, periods=2):
    """Delay from the last clock edge to the last fdiv edge, after PERIODS whole fdiv periods
    of exactly MODULUS clock edges each."""
    clocks = measure.rising_times(clock_edges, "clock edges")
    fdiv = measure.rising_times(fdiv_edges, "fdiv edges", minimum=periods + 1)
    counts = [int(np.count_nonzero((clocks >= first) & (clocks < last)))
              for first, last in zip(fdiv[-1 - periods:-1], fdiv[-periods:])]
    if any(count != modulus for count in counts):
        raise ValueError(f"{counts} clock edges between fdiv edges, {modulus} expected")
    return float(fdiv[-1] - clocks[clocks < fdiv[-1]][-1])


def cycle_charge(time, current, start, end):
    """Charge of CURRENT from START to END, by the trapezoid rule on the simulator's points."""
    time, current = measure.waveform(time, current)
    if start < time[0] or end > time[-1] or end <= start:
        raise ValueError("the charge window lies outside the waveform")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.interp(points, time, current)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))
