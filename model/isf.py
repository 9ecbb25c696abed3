# -----------------------------------------------------------------------------
# isf.py    ring impulse sensitivity from charge kicks
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from alfa_lanes import measure, ring_bench, spice

NODES           = [f"p{k}" for k in range(8)]
KICKS           = 24
KICK_SPACING    = 2         # cycles from one kick to the next
KICK_SHARE      = 0.008     # kick charge over the node's charge swing
KICK_WIDTH      = 10e-12
RING_ENABLE     = 0.3e-9
LEAD            = 2         # cycles from the restart to the first kick
SPARE           = 1.03      # run length over the cycles that the kicks need
SETTLED_AFTER   = 1.2       # cycles after a kick before its edges are read
STEPS_PER_CYCLE = 200
MINIMUM_EDGES   = 4         # crossings a reading window must hold
FOLDED_CYCLES   = 4

# settling after the enable
SETTLE_STEPS    = 100       # steps a cycle while settling
SETTLE_CYCLES   = 48        # cycles in the first settling run
MORE_CYCLES     = 24        # cycles in each run after it
SETTLE_RUNS     = 6         # runs before the ring counts as unsettled
WINDOW          = 8         # cycles in each period mean
WINDOW_CHANGE   = 1e-3      # largest change of the mean from one window to the next
SETTLED_WINDOWS = 3         # windows at the end of a run that must agree
STATE_ROWS      = 8         # rows of the state file, the last of which is kept


# -----------------------------------------------------------------------------
# edge arithmetic
# -----------------------------------------------------------------------------

def kick_times(p0_rising, phases, start, spacing=KICK_SPACING):
    """One kick every SPACING cycles from the first p0 rising edge after START.

    Kick j lands at fraction PHASES[j] of the cycle that its edge opens.
    """
    edges = measure.rising_times(p0_rising, "p0 rising edges")
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0 or np.any((phases < 0) | (phases >= 1)):
        raise ValueError("kick phases must lie in [0, 1)")

    first = int(np.searchsorted(edges, start))
    last = first + spacing * (phases.size - 1) + 1
    if last >= edges.size:
        raise ValueError(f"the run holds too few cycles for {phases.size} kicks")
    opening = edges[first:last:spacing]
    period = edges[first + 1:last + 1:spacing] - opening
    return opening + phases * period


def window_changes(edges, window=WINDOW):
    """Relative change of the mean period from each window of cycles to the next.

    The windows are counted back from the last edge, so a part window is
    left at the start.
    """
    edges = measure.rising_times(edges, "edges")
    periods = np.diff(edges)
    count = periods.size // window
    if count < 2:
        return np.zeros(0)
    means = periods[periods.size - count * window:].reshape(count, window).mean(axis=1)
    return np.abs(np.diff(means)) / means[:-1]


def settled(edges, windows=SETTLED_WINDOWS, window=WINDOW, change=WINDOW_CHANGE):
    """Whether the last WINDOWS windows of the edge train agree, and their largest change.

    With WINDOWS None, every whole window of the train must agree.
    """
    changes = window_changes(edges, window)
    needed = changes.size if windows is None else windows - 1
    if needed < 1 or changes.size < needed:
        return False, math.inf
    largest = float(np.max(changes[changes.size - needed:]))
    return largest < change, largest


def kick_source(times, charge, width=KICK_WIDTH):
    """Current source into p0 giving a triangle of CHARGE at each of TIMES."""
    peak = 2 * charge / width
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + width / 2:.6e} {peak:.6e}", f"{time + width:.6e} 0"]
    return "Ikick  0  p0  pwl(" + " ".join(points) + ")\n"


def paired_delays(reference, kicked, period):
    """Delay of each kicked crossing against the unkicked one, by index.

    Both runs are identical up to the first kick, so the trains pair from
    their first crossing. The kicked run may lose its last crossing past the
    end of the run, and nothing else.
    """
    reference = measure.rising_times(reference, "unkicked crossings")
    kicked = measure.rising_times(kicked, "kicked crossings")
    if abs(reference.size - kicked.size) > 1:
        raise ValueError(f"{reference.size} unkicked against {kicked.size} kicked crossings")
    count = min(reference.size, kicked.size)
    delay = kicked[:count] - reference[:count]
    if np.any(np.abs(delay) > period / 4):
        raise ValueError("a kicked crossing lies a quarter period from its unkicked pair")
    return kicked[:count], delay


def kick_delays(reference_trains, kicked_trains, times, period,
                spacing=KICK_SPACING, settled=SETTLED_AFTER):
    """Delay that each kick adds to the ring's edges, in seconds.

    The trains are crossing times of several nodes and directions, the same
    list in both runs. The delay before kick j is the mean over every
    crossing that lies between SETTLED cycles after kick j - 1 and kick j.
    A kick's delay is the step of that mean across it.
    """
    times = measure.rising_times(times, "kick times", minimum=1)
    period = measure.positive_number(period, "period")
    if len(reference_trains) != len(kicked_trains) or not reference_trains:
        raise ValueError("the runs must give the same list of crossing trains")

    pairs = [paired_delays(a, b, period) for a, b in zip(reference_trains, kicked_trains)]
    at = np.concatenate([p[0] for p in pairs])
    delay = np.concatenate([p[1] for p in pairs])

    opens = np.concatenate([[times[0] - (spacing - settled) * period], times + settled * period])
    closes = np.concatenate([times, [times[-1] + spacing * period]])
    if np.any(closes <= opens):
        raise ValueError("kicks lie too close to read their delays")

    level = []
    for start, stop in zip(opens, closes):
        inside = (at >= start) & (at < stop)
        if np.count_nonzero(inside) < MINIMUM_EDGES:
            raise ValueError(f"{np.count_nonzero(inside)} crossings between {start:.4g} s and {stop:.4g} s")
        level.append(np.mean(delay[inside]))
    return np.diff(level)


def kick_phases(p0_rising, times, period):
    """Phase of each kick after the last p0 rising edge before it.

    The edge comes from the kicked run, since earlier kicks have moved it.
    The cycle before it may still carry a kick's disturbance, so the
    unkicked PERIOD scales the phase.
    """
    edges = measure.rising_times(p0_rising, "p0 rising edges")
    times = np.asarray(times, dtype=float)
    period = measure.positive_number(period, "period")
    index = np.searchsorted(edges, times) - 1
    if np.any(index < 0):
        raise ValueError("a kick comes before the first p0 edge")
    phases = (times - edges[index]) / period
    if np.any(phases >= 1.05):
        raise ValueError("a p0 edge is missing before a kick")
    return phases


def periodic_resample(phases, values, grid):
    """VALUES at PHASES, one period long, linearly interpolated onto GRID."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 2:
        raise ValueError("phases and values must be equal arrays of 2 or more")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise ValueError("phases and values must be finite")
    if np.unique(np.round(np.mod(phases, 1.0), 12)).size != phases.size:
        raise ValueError("two samples share a phase")
    return np.interp(np.asarray(grid, dtype=float), np.mod(phases, 1.0), values, period=1.0)


def folded_cycle(time, values, p0_rising, grid, cycles=FOLDED_CYCLES):
    """Mean of VALUES over the last CYCLES cycles, at the phases of GRID."""
    edges = measure.rising_times(p0_rising, "p0 rising edges", minimum=cycles + 1)[-cycles - 1:]
    grid = np.asarray(grid, dtype=float)
    folded = [np.interp(start + grid * (stop - start), time, values)
              for start, stop in zip(edges[:-1], edges[1:])]
    return np.mean(folded, axis=0)


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------

@dataclass
class Settling:
    state: dict         # node voltages at the end of the last run
    cycles: int         # p0 cycles from the enable to that point
    change: float       # largest change of the mean period over the last windows
    period: float       # mean period over the last windows, s
    runs: int


def read_state(path):
    """Node voltages in the last row of a wrdata file of every vector.

    Device-internal nodes (name#part) and branch currents are left out, so
    that the operating point solves them from the nodes held.
    """
    columns = spice.read_wrdata(path)
    state = {}
    for name, values in columns.items():
        if name == "time" or "#" in name or name.startswith("i("):
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        state[node] = float(values[-1])
    if not state:
        raise spice.SimulationError(f"{path}: no node voltages")
    return state


def initial_conditions(state):
    return "".join(f".ic v({node})={value:.10e}\n" for node, value in sorted(state.items()))


def oscillator_body(band, vctrl, state=None):
    """Bias, V-to-I, ring and loaded buffers, enabled from a source or from STATE.

    Without STATE the ring is enabled at RING_ENABLE from the operating
    point. With STATE every node starts where an earlier run ended and
    the enable is held high.
    """
    if state is None:
        return ring_bench.oscillator(vctrl, band, "{vdd}", f"pulse(0 {{vdd}} {RING_ENABLE:.3e} 100p 100p 1 2)")
    return ring_bench.oscillator(vctrl, band, "{vdd}", "{vdd}") + "\n" + initial_conditions(state)


def band_alters(band, vdd):
    """Control lines that set the band code of an oscillator_body deck."""
    return [f"alter vb{bit} dc={vdd if band >> bit & 1 else 0:g}" for bit in range(3)]


def settle_rings(points, period, vdd, name="jitter_settle"):
    """Ring runs from the enable until each point's period holds still.

    POINTS lists (band, vctrl). The rail switches kick vbp and vbn at the
    enable, and the ring takes tens of cycles to recover. The first run of
    every point goes in one deck, each from its own operating point, and a
    point that has not settled continues from its own state, one run a deck,
    until its last SETTLED_WINDOWS windows agree. Returns a Settling for
    each point.
    """
    # At ff and -40 C a step of a fiftieth of the period takes twice the
    # Newton iterations of a hundredth, so the finer step is the cheaper.
    max_step = period / SETTLE_STEPS
    _, _, run_dir = spice.corner()
    if not points:
        raise ValueError("no ring to settle")

    # first runs, one deck
    stop = SETTLE_CYCLES * period
    steps = []
    for index, (band, vctrl) in enumerate(points):
        if index:
            steps += band_alters(band, vdd) + [f"alter vctrl dc={vctrl:.10g}"]
        run = f"{name}_b{band}_0"
        steps += [f"tran {stop / STATE_ROWS:.4e} {stop:.4e} 0 {max_step:.4e}",
                  f"wrdata {run}.txt v(p0) v(vddr)",
                  "linearize",
                  f"wrdata {run}_state.txt all",
                  "destroy all"]
    band, vctrl = points[0]
    spice.run(f"{name}_0", oscillator_body(band, vctrl) + settle_control(steps), includes=ring_bench.INCLUDES)

    settled_points = []
    for band, vctrl in points:
        train, offset, state = read_settling(run_dir / f"{name}_b{band}_0", [], 0.0)
        done, largest = settled(np.concatenate(train))
        runs = 1
        while not done and runs < SETTLE_RUNS:
            run = f"{name}_b{band}_{runs}"
            stop = MORE_CYCLES * period
            spice.run(run, oscillator_body(band, vctrl, state) + settle_control([
                f"tran {stop / STATE_ROWS:.4e} {stop:.4e} 0 {max_step:.4e}",
                f"wrdata {run}.txt v(p0) v(vddr)",
                "linearize",
                f"wrdata {run}_state.txt all"]), includes=ring_bench.INCLUDES)
            train, offset, state = read_settling(run_dir / run, train, offset)
            done, largest = settled(np.concatenate(train))
            runs += 1
        edges = np.concatenate(train)
        if not done:
            raise ValueError(f"band {band}: the ring has not settled by the end of its {SETTLE_RUNS} settling "
                             f"runs ({edges.size} cycles): its mean period still changes {largest * 100:.2g} % "
                             f"from one {WINDOW}-cycle window to the next")
        steady = float(np.mean(np.diff(edges[-SETTLED_WINDOWS * WINDOW - 1:])))
        settled_points.append(Settling(state, edges.size, largest, steady, runs))
    return settled_points


def settle_control(steps):
    return """
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + "\n".join(steps) + "\n.endc\n"


def read_settling(stem, train, offset):
    """Rising p0 edges of one settling run added to TRAIN, the next run's time offset and the end state."""
    wave = spice.read_wrdata(f"{stem}.txt", names=["time", "v(p0)", "v(vddr)"])
    level = float(np.mean(wave["v(vddr)"])) / 2
    train = train + [offset + measure.crossings(wave["time"], wave["v(p0)"], level, minimum=0)]
    return train, offset + float(wave["time"][-1]), read_state(f"{stem}_state.txt")


def oscillator_deck(band, vctrl, stop, max_step, name, state, kick_at=(), charge=0.0):
    """Oscillator restarted from STATE, with a charge put into p0 at each time of KICK_AT."""
    body = oscillator_body(band, vctrl, state)
    if len(kick_at):
        body += kick_source(kick_at, charge)
    saved = " ".join(f"v({node})" for node in NODES + ["vbn", "vbp", "vddr"])
    body += f"""
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {max_step:.4e} {stop:.4e} 0 {max_step:.4e}
wrdata {name}.txt {saved}
.endc
"""
    spice.run(name, body, includes=ring_bench.INCLUDES)
    _, _, run_dir = spice.corner()
    names = ["time"] + [f"v({node})" for node in NODES + ["vbn", "vbp", "vddr"]]
    return spice.read_wrdata(run_dir / f"{name}.txt", names=names)


def crossing_trains(wave, level):
    """Rising and falling crossings of every node, in a fixed order."""
    trains = []
    for node in NODES:
        for rising in (True, False):
            trains.append(measure.crossings(wave["time"], wave[f"v({node})"], level, rising, minimum=2))
    return trains


def run_length(period, kicks=KICKS, spacing=KICK_SPACING):
    """Run time that holds the lead and every kick with SPARE, from the settled PERIOD."""
    return (LEAD + kicks * spacing + 3) * SPARE * period
