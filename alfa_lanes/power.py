# -----------------------------------------------------------------------------
# power.py    average supply power over a time window
# -----------------------------------------------------------------------------

import numpy as np

from alfa_lanes.measure import finite_number, waveform


def window_samples(time, value, start, stop):
    """Samples of VALUE inside [START, STOP], with both ends interpolated."""
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    return window_time, np.interp(window_time, time, value)


def average_power_mw(time, supply_current, vdd, start, stop):
    """Mean of vdd times the delivered current over [START, STOP], in mW.

    SUPPLY_CURRENT is the raw ngspice branch current of the supply source,
    which flows into its + terminal, so a source delivering power reads
    negative. It is negated here. VDD is a number or a waveform on TIME.
    """
    time, current = waveform(time, supply_current)
    start = finite_number(start, "start")
    stop = finite_number(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the window must be non-empty and inside the waveform")

    voltage = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
    if not np.all(np.isfinite(voltage)):
        raise ValueError("vdd holds NaN or infinity")

    window_time, power = window_samples(time, -current * voltage, start, stop)
    return float(1e3 * np.trapezoid(power, window_time) / (stop - start))
