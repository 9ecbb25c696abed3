# -----------------------------------------------------------------------------
# phases.py    spacing of the ring's eight phases
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from alfa_lanes.measure import crossings, positive_number, rising_times, waveform

PHASES = 8
SWING_SHARE = 0.5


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
# Settling
# -----------------------------------------------------------------------------

def settled_stretch(edges, cycles, fraction):
    """First and last edge of the first CYCLES periods that agree within FRACTION.

    The spread of the periods (largest less smallest) is taken against their
    mean. A train that never holds its period that long raises.
    """
    edges = rising_times(edges, "edges")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a whole number of 1 or more")
    cycles = int(cycles)
    fraction = positive_number(fraction, "fraction")

    periods = np.diff(edges)
    for first in range(periods.size - cycles + 1):
        stretch = periods[first:first + cycles]
        if np.ptp(stretch) <= fraction * np.mean(stretch):
            return first, first + cycles
    raise ValueError(f"the period never holds within {fraction:.2%} for {cycles} cycles "
                     f"in {periods.size} periods")


def stretch_edges(edges, first, last):
    """Edges of every phase from phase 0's edge FIRST to its edge LAST.

    Phase 0 keeps its edge LAST, which follows phase 7's last edge, and
    phases 1 to 7 stop before it.
    """
    reference = rising_times(edges[0], "phase 0 edges")
    if not 0 <= first < last < reference.size:
        raise ValueError("the stretch lies outside phase 0's edges")
    start, stop = reference[first], reference[last]
    margin = (stop - start) / (last - first) / (2 * PHASES)
    return [np.asarray(train, dtype=float)[(train >= start - margin) & (train < stop + margin)]
            for train in edges]


# -----------------------------------------------------------------------------
# Ring node pairs
# -----------------------------------------------------------------------------

def pair_crossings(time, positive, negative, minimum=1):
    """Times at which POSITIVE less NEGATIVE rises through zero."""
    time, positive = waveform(time, positive)
    _, negative = waveform(time, negative)
    return crossings(time, positive - negative, 0.0, minimum=minimum)


def ring_phase_edges(time, nodes):
    """Phase k of the ring at each rising crossing of p(k) with p(k + 4).

    NODES holds the waveforms of p0 to p7 in order. The crossing lies
    midway between the rise of one node and the fall of its opposite, so
    a slip of the ring's rising against its falling transitions cancels.
    """
    if len(nodes) != PHASES:
        raise ValueError(f"the ring has {PHASES} nodes, not {len(nodes)}")

    # A node stuck near mid-rail still crosses its partner, at the partner's own edge.
    swings = [np.ptp(waveform(time, node)[1]) for node in nodes]
    for k, swing in enumerate(swings):
        if swing < SWING_SHARE * max(swings):
            raise ValueError(f"p{k} swings {swing:.3g} V against {max(swings):.3g} V on the widest node")
    return [pair_crossings(time, nodes[k], nodes[(k + PHASES // 2) % PHASES], minimum=3)
            for k in range(PHASES)]


def window_spacing(edges, cycles, fraction, end=-1):
    """Spacing errors and period over the CYCLES periods of phase 0 that end at its edge END.

    END counts from the last edge when negative. The window's periods must
    agree within FRACTION of their mean. Phase 0's first and last edges of
    the window are returned with the errors.
    """
    reference = rising_times(edges[0], "phase 0 edges")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a whole number of 1 or more")
    fraction = positive_number(fraction, "fraction")
    last = reference.size + end if end < 0 else end
    first = last - int(cycles)
    if first < 0 or last >= reference.size:
        raise ValueError(f"phase 0 has {reference.size} edges, too few for {cycles} cycles ending at edge {end}")

    periods = np.diff(reference[first:last + 1])
    if np.ptp(periods) > fraction * np.mean(periods):
        raise ValueError(f"phase 0's periods spread by {np.ptp(periods) / np.mean(periods):.3%} "
                         f"over edges {first} to {last}, above {fraction:.3%}")
    stretch = stretch_edges(edges, first, last)
    period = common_period(stretch)
    return spacing_errors(stretch, period), period, (first, last)


def ring_spacing(time, nodes, cycles, fraction, end=-1):
    """window_spacing of the crossings of p(k) with p(k + 4)."""
    return window_spacing(ring_phase_edges(time, nodes), cycles, fraction, end)


def node_edge_spacing(time, nodes, cycles, fraction, end=-1):
    """window_spacing of the nodes' own rising edges at mid-swing, node k for phase k.

    These edges carry the slip that the crossings cancel, so the two
    readings side by side show its size. Each node's mid-swing is taken
    over the window itself, because a start leaves the nodes' early swings
    wider or narrower than their settled ones.
    """
    if len(nodes) != PHASES:
        raise ValueError(f"the ring has {PHASES} nodes, not {len(nodes)}")
    nodes = [waveform(time, node)[1] for node in nodes]
    time = np.asarray(time, dtype=float)

    def edges_at(window):
        return [crossings(time, node, (node[window].max() + node[window].min()) / 2, minimum=3) for node in nodes]

    # whole run first, to find the window
    edges = edges_at(np.ones(time.shape, dtype=bool))
    _, _, (first, last) = window_spacing(edges, cycles, fraction, end)
    window = (time >= edges[0][first]) & (time <= edges[0][last])
    return window_spacing(edges_at(window), cycles, fraction, end)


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


# -----------------------------------------------------------------------------
# Ring state
# -----------------------------------------------------------------------------

def read_raw(path):
    """Vector names and values of an ngspice binary raw file of real data."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no raw file")
    head, marker, body = path.read_bytes().partition(b"Binary:\n")
    if not marker:
        raise ValueError(f"{path}: not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").strip() != "real":
        raise ValueError(f"{path}: only real data can be read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
    except (KeyError, ValueError, IndexError):
        raise ValueError(f"{path}: garbled header") from None
    if len(body) < 8 * count * points or points < 1:
        raise ValueError(f"{path}: {len(body)} bytes of data for {points} points of {count} vectors")

    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: data holds NaN or infinity")
    return names, values


def held_nodes(names, values, pattern, period, swing):
    """Voltages at the last point of the nodes that PATTERN matches and that move.

    A node is kept if it swings by SWING volts or more over the last PERIOD
    seconds, so static nodes are left to the operating point. Device
    internal nodes (with a #) are never kept.
    """
    period = positive_number(period, "period")
    swing = positive_number(swing, "swing")
    if not names or names[0] != "time" or values.ndim != 2 or values.shape[1] != len(names):
        raise ValueError("the first vector must be time, with one column for each name")
    time = values[:, 0]
    last = time >= time[-1] - period
    if np.count_nonzero(last) < 3 or time[-1] - time[0] < period:
        raise ValueError("the data hold less than one period")

    held = {}
    for index, name in enumerate(names):
        node = re.fullmatch(r"v\((.+)\)", name)
        if node and "#" not in name and re.fullmatch(pattern, node[1]):
            if np.ptp(values[last, index]) >= swing:
                held[node[1]] = float(values[-1, index])
    if not held:
        raise ValueError("no node matches and swings")
    return held
