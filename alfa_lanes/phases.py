# -----------------------------------------------------------------------------
# phases.py    spacing of the ring's eight phases
# -----------------------------------------------------------------------------

import numpy as np

from alfa_lanes.measure import positive_number, rising_times

PHASES = 8


# -----------------------------------------------------------------------------
# Edge trains
# -----------------------------------------------------------------------------

def _next_edges(start, later, name):
    """Delay from each edge of START to the first edge of LATER after it."""
    index = np.searchsorted(later, start, side="right")
    if np.any(index >= later.size):
        raise ValueError(f"{name} has no edge after the last of the phase before it")

    # one edge of LATER between each two of START
    if np.any(np.diff(index) != 1):
        raise ValueError(f"{name} misses an edge or has one too many")
    return later[index] - start


def common_period(edges):
    """Mean period of several edge trains, which must agree within 1 %."""
    edges = [rising_times(train, f"edge train {k}") for k, train in enumerate(edges)]
    if not edges:
        raise ValueError("no edge trains")
    periods = [(train[-1] - train[0]) / (train.size - 1) for train in edges]
    mean = float(np.mean(periods))
    if max(periods) - min(periods) > 0.01 * mean:
        raise ValueError("the phases do not run at one frequency")
    return mean


def window_frequency(edges, start, stop):
    """Mean frequency of several edge trains over the edges between START and STOP.

    Every train with two or more edges in the window adds its whole
    periods, so eight phases give a value in a window of 9/8 of a period.
    """
    start, stop = float(start), float(stop)
    if not stop > start:
        raise ValueError("the window must end after it starts")
    periods, span = 0, 0.0
    for k, train in enumerate(edges):
        train = np.asarray(train, dtype=float)
        if train.size:
            train = rising_times(train, f"edge train {k}", minimum=1)
        inside = train[(train >= start) & (train < stop)]
        if inside.size >= 2:
            periods += inside.size - 1
            span += inside[-1] - inside[0]
    if periods == 0:
        raise ValueError(f"no edge train has a whole period between {start:.4g} s and {stop:.4g} s")
    return periods / span


# -----------------------------------------------------------------------------
# Spacing and antiphase
# -----------------------------------------------------------------------------

def spacing_errors(edges, period=None):
    """Mean delay from each phase to the next, less T/8, in seconds.

    EDGES holds the rising-edge times of the eight phases in order, all
    taken over the same settled stretch. Entry k is phase k to phase k + 1,
    and the last entry phase 7 to phase 0 of the next cycle.
    """
    if len(edges) != PHASES:
        raise ValueError(f"spacing needs {PHASES} edge trains, not {len(edges)}")
    edges = [rising_times(train, f"phase {k} edges", minimum=3) for k, train in enumerate(edges)]
    period = common_period(edges) if period is None else positive_number(period, "period")

    errors = []
    for k in range(PHASES):
        following = (k + 1) % PHASES
        start = edges[k][edges[k] < edges[following][-1]]
        if start.size < 2:
            raise ValueError(f"phase {following} has too few edges after phase {k}")
        delay = _next_edges(start, edges[following], f"phase {following}")

        # A delay beyond half a period is a missed edge or phases out of order.
        if np.any(delay > period / 2):
            raise ValueError(f"phase {following} is not the next phase after phase {k}")
        errors.append(float(np.mean(delay)) - period / PHASES)
    return np.array(errors)


def worst_spacing_error(errors):
    """Index and signed value of the spacing error largest in magnitude."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("spacing errors must be a non-empty list of finite numbers")
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])


def antiphase_error(p0_edges, p4_edges, period):
    """Worst distance of p4's rising edges from half a period after p0's, in periods."""
    p0_edges = rising_times(p0_edges, "p0 edges", minimum=1)
    p4_edges = np.asarray(p4_edges, dtype=float)
    if p4_edges.size:
        p4_edges = rising_times(p4_edges, "p4 edges", minimum=1)
    period = positive_number(period, "period")
    if p4_edges.size == 0 or p4_edges[-1] <= p0_edges[-1]:
        raise ValueError("p4 has too few edges to follow every edge of p0")

    delay = _next_edges(p0_edges, p4_edges, "p4")
    if np.any(delay > 1.5 * period):
        raise ValueError("p4 misses an edge")
    phase = np.mod(delay / period, 1.0)
    return float(np.max(np.abs(phase - 0.5)))


# -----------------------------------------------------------------------------
# Tuning voltage
# -----------------------------------------------------------------------------

def _tuning_curve(voltages, frequencies):
    voltages = rising_times(voltages, "tuning voltages", minimum=3)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != voltages.shape or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("each tuning voltage needs one positive frequency")
    return voltages, np.polyfit(voltages, frequencies, 2)


def tuning_voltage(voltages, frequencies, target, reach=0.3):
    """Tuning voltage at which a quadratic through the points gives TARGET.

    The root must lie within REACH volts of the points, and the one nearest
    their middle is taken.
    """
    voltages, fit = _tuning_curve(voltages, frequencies)
    target = positive_number(target, "target")
    fit[-1] -= target
    roots = [root.real for root in np.roots(fit)
             if abs(root.imag) < 1e-9 and voltages[0] - reach <= root.real <= voltages[-1] + reach]
    if not roots:
        raise ValueError(f"no tuning voltage near {voltages[0]:.3f} to {voltages[-1]:.3f} V gives {target:.4g} Hz")
    middle = voltages[voltages.size // 2]
    return float(min(roots, key=lambda root: abs(root - middle)))


def tuning_gain(voltages, frequencies, vctrl):
    """Slope of the same quadratic at VCTRL, in hertz per volt."""
    _, fit = _tuning_curve(voltages, frequencies)
    gain = float(np.polyval(np.polyder(fit), vctrl))
    if gain <= 0:
        raise ValueError(f"the tuning curve does not rise at {vctrl:.3f} V")
    return gain
