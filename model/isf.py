# -----------------------------------------------------------------------------
# isf.py    ring impulse sensitivity from charge kicks
# -----------------------------------------------------------------------------

import numpy as np

from alfa_lanes import measure, ring_bench, spice

NODES           = [f"p{k}" for k in range(8)]
KICKS           = 24
KICK_SPACING    = 2         # cycles from one kick to the next
KICK_SHARE      = 0.008     # kick charge over the node's charge swing
KICK_WIDTH      = 10e-12
RING_ENABLE     = 0.3e-9
SETTLE          = 4e-9      # ring running before the first kick
SETTLED_AFTER   = 1.2       # cycles after a kick before its edges are read
STEPS_PER_CYCLE = 200
MINIMUM_EDGES   = 4         # crossings a reading window must hold
FOLDED_CYCLES   = 4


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

def oscillator_deck(band, vctrl, stop, max_step, name, kick_at=(), charge=0.0):
    """Bias, V-to-I, ring and loaded buffers, the ring enabled early and left to run.

    A charge is put into p0 at each time of KICK_AT.
    """
    body = ring_bench.oscillator(vctrl, band, "{vdd}", f"pulse(0 {{vdd}} {RING_ENABLE:.3e} 100p 100p 1 2)")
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


def run_length(frequency_hz, kicks=KICKS, spacing=KICK_SPACING):
    """Run time that holds the settling and every kick with 10 % to spare."""
    return SETTLE + (kicks * spacing + 3) * 1.1 / frequency_hz
