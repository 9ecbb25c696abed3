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


def tuning_lag(edges, step_time, before, after):
    """Lag of the ring's phase behind an instant frequency step at STEP_TIME, and the two frequencies.

    A line through the edge count over the BEFORE window (start, end) gives
    the phase before the step, and one over the AFTER window the phase once
    the new frequency has settled. The lag is the time by which the second
    line trails a step at STEP_TIME, the first moment of the step response,
    and so the delay that the tuning path puts into the loop at low frequency.
    """
    edges = measure.rising_times(edges, "oscillator edges")
    if not before[0] < before[1] <= step_time < after[0] < after[1]:
        raise ValueError("the windows must lie before and after the step, in order")
    lines = []
    for start, end in (before, after):
        inside = np.flatnonzero((edges >= start) & (edges <= end))
        if inside.size < 4:
            raise ValueError(f"{inside.size} edges from {start * 1e9:.2f} to {end * 1e9:.2f} ns, four needed")
        lines.append(np.polyfit(edges[inside] - step_time, inside.astype(float), 1))
    (f_before, count_before), (f_after, count_after) = lines
    if abs(f_after / f_before - 1) < 1e-4:
        raise ValueError("the frequency does not move at the step")
    return float((count_before - count_after) / (f_after - f_before)), float(f_before), float(f_after)


def step_times(edges, step_time, f_before, f_after, shares=(0.5, 0.9)):
    """Times after STEP_TIME at which the period-by-period frequency first passes SHARES of its step."""
    edges = measure.rising_times(edges, "oscillator edges")
    middles = (edges[1:] + edges[:-1]) / 2
    progress = (1 / np.diff(edges) - f_before) / (f_after - f_before)
    times = []
    for share in shares:
        past = np.flatnonzero((middles > step_time) & (progress >= share))
        if past.size == 0:
            raise ValueError(f"the frequency never passes {share:.0%} of its step")
        index = past[0]
        if middles[index - 1] <= step_time:
            times.append(float(middles[index] - step_time))
            continue
        fraction = (share - progress[index - 1]) / (progress[index] - progress[index - 1])
        times.append(float(middles[index - 1] + fraction * (middles[index] - middles[index - 1]) - step_time))
    return times
