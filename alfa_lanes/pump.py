# -----------------------------------------------------------------------------
# pump.py    charge per reference cycle and pump wake time
# -----------------------------------------------------------------------------

import numpy as np

from alfa_lanes.measure import finite_number, positive_number, rising_times, waveform


def cycle_bounds(reference_edges):
    """Window bounds halfway between reference edges, one window a cycle."""
    edges = rising_times(reference_edges, "reference edges", minimum=3)
    return 0.5 * (edges[:-1] + edges[1:])


def cycle_charges(time, current, bounds):
    """Charge of CURRENT in each window between consecutive BOUNDS."""
    time, current = waveform(time, current)
    bounds = rising_times(bounds, "bounds")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise ValueError("window bounds lie outside the waveform")

    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    return np.diff(np.interp(bounds, time, charge))


def settled_charge(charges, skip, spread=None):
    """Mean charge a cycle after SKIP windows.

    With SPREAD, every counted window must lie within that fraction of the
    mean, so a run still drifting cannot serve as a settled reference.
    """
    charges = np.asarray(charges, dtype=float)
    if isinstance(skip, bool) or int(skip) != skip or skip < 0:
        raise ValueError("skip must be a count of 0 or more")
    counted = charges[int(skip):]
    if counted.size < 2:
        raise ValueError(f"{counted.size} windows after the first {int(skip)}, 2 or more needed")
    if not np.all(np.isfinite(counted)):
        raise ValueError("charges hold NaN or infinity")

    mean = counted.mean()
    if spread is not None:
        spread = positive_number(spread, "spread")
        if mean == 0 or np.max(np.abs(counted - mean)) > spread * abs(mean):
            raise ValueError("the reference run has not settled")
    return mean


def wake_time(bounds, charges, settled, enable, tolerance=0.1, hold=3):
    """Time from ENABLE to the end of the first window from which every
    window's charge lies within TOLERANCE of SETTLED.

    HOLD windows or more must follow inside the band, so a run that ends
    just as the pump comes in does not pass.
    """
    bounds = rising_times(bounds, "bounds")
    charges = np.asarray(charges, dtype=float)
    if charges.shape != (bounds.size - 1,):
        raise ValueError("one charge is needed for each window")
    if not np.all(np.isfinite(charges)):
        raise ValueError("charges hold NaN or infinity")
    settled = finite_number(settled, "settled")
    if settled == 0:
        raise ValueError("the settled charge is zero")
    enable = finite_number(enable, "enable")
    tolerance = positive_number(tolerance, "tolerance")
    ends = bounds[1:]
    if not bounds[0] < enable < ends[-1]:
        raise ValueError("enable lies outside the windows")

    inside = np.abs(charges - settled) <= tolerance * abs(settled)
    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if outside.size else 0
    first = max(first, int(np.searchsorted(ends, enable, side="right")))
    if charges.size - first < hold:
        raise ValueError(f"{charges.size - first} windows inside the band at the end of the run, {hold} needed")
    return ends[first] - enable


def idle_fraction(bounds, charges, settled, enable):
    """Largest charge a cycle before ENABLE, as a fraction of SETTLED."""
    bounds = rising_times(bounds, "bounds")
    charges = np.asarray(charges, dtype=float)
    if charges.shape != (bounds.size - 1,):
        raise ValueError("one charge is needed for each window")
    settled = finite_number(settled, "settled")
    if settled == 0:
        raise ValueError("the settled charge is zero")
    before = bounds[1:] <= finite_number(enable, "enable")
    if not np.any(before):
        raise ValueError("no whole window before enable")
    return np.max(np.abs(charges[before])) / abs(settled)


def worst_magnitude(values):
    """Largest magnitude of VALUES, which must all be finite."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or infinity")
    return float(np.max(np.abs(values)))


def pump_current(charge_late, charge_early, phase_step):
    """Pump current from the charges a cycle at two phase errors PHASE_STEP apart.

    The reset overlap adds the same net charge at both, so it drops out of
    the difference.
    """
    charge_late = finite_number(charge_late, "charge_late")
    charge_early = finite_number(charge_early, "charge_early")
    phase_step = positive_number(phase_step, "phase_step")
    if charge_late <= charge_early:
        raise ValueError("the later fdiv must give the larger charge")
    return (charge_late - charge_early) / phase_step
