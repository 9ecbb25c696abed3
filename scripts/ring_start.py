# -----------------------------------------------------------------------------
# ring_start.py    ring start-up from rest and settling of its frequency
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from alfa_lanes import bands, measure, phases, spice
from alfa_lanes.ring_bench import SAMPLER_LOAD, frequency_steps, oscillator

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

BAND              = 3
VCTRL             = 0.9
TOLERANCE         = 0.01
ANTIPHASE_LIMIT   = 0.1
LAST_CYCLES       = 20

# The reference run starts from the settled bias, so only the ring's own
# start is left. CEILING_HZ bounds band 3 at 0.9 V at every corner and sets
# its step, and the bound is checked against the result.
REFERENCE_STOP    = 60e-9
REFERENCE_PERIODS = 12
REFERENCE_SPREAD  = 0.002
CEILING_HZ        = 1.1e9

# From rest the bias and the fixed share's start-up set the time, about
# 0.16 us at tt and 0.24 us at ss_cold. The run goes on past the V-to-I's
# filter bypass, which opens 0.2 to 0.4 us after the enable, so that the
# last cycles are read on the filtered fixed share.
ENABLE_AT         = 2e-9
STOP              = 0.6e-6
OVERSHOOT         = 1.2


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def transient(name, body, step, stop, vectors, options=""):
    body += f"""
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step:.4g} {stop:.6g} 0 {step:.4g} {options}
wrdata {name}.txt {' '.join(vectors)}
.endc
"""
    spice.run(name, body, includes=[SAMPLER_LOAD])
    return spice.read_wrdata(Path(spice.corner()[2]) / f"{name}.txt", names=["time", *vectors])


def reference_frequency():
    """Band 3 at 0.9 V with the bias settled before the ring is enabled."""
    body = oscillator(VCTRL, BAND, "{vdd}", "pulse(0 {vdd} 0.5n 100p 100p 1 2)")
    wave = transient("ring_start_reference", body, 1 / (frequency_steps() * CEILING_HZ), REFERENCE_STOP,
                     ["v(p0)", "v(vddr)"])
    edges = measure.crossings(wave["time"], wave["v(p0)"], np.mean(wave["v(vddr)"]) / 2)
    if edges.size < REFERENCE_PERIODS + 1:
        raise spice.SimulationError("the reference run has too few cycles")
    start = edges[-REFERENCE_PERIODS - 1]
    try:
        frequency = bands.settled_frequency(edges, start, REFERENCE_STOP, 0, REFERENCE_PERIODS, REFERENCE_SPREAD)
    except ValueError as failure:
        raise spice.SimulationError(f"reference run: {failure}") from None
    if frequency > CEILING_HZ:
        raise spice.SimulationError(f"the reference runs above the {CEILING_HZ / 1e6:.0f} MHz that set its step")
    return frequency


def start_from_rest(reference):
    """Every node at 0 with the supplies up; one enable for bias, V-to-I and ring."""
    body = oscillator(VCTRL, BAND, None, f"pulse(0 {{vdd}} {ENABLE_AT:.3g} 100p 100p 1 2)", v2i_enable="en")
    step = 1 / (frequency_steps() * OVERSHOOT * reference)
    return transient("ring_start", body, step, STOP, ["v(p0)", "v(p4)", "v(en)", "v(vddr)"], options="uic")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def main():
    spice.corner()
    reference = reference_frequency()
    wave = start_from_rest(reference)
    time, vdd = wave["time"], float(np.mean(wave["v(vddr)"]))

    enable = measure.crossings(time, wave["v(en)"], vdd / 2)
    if enable.size == 0:
        raise spice.SimulationError("the enable never rose")
    enable = enable[0]

    # first full-swing cycle: p0 fully high, then fully low
    high = measure.crossings(time, wave["v(p0)"], 0.9 * vdd)
    high = high[high > enable]
    if high.size == 0:
        raise spice.SimulationError("p0 never swings high")
    low = measure.crossings(time, wave["v(p0)"], 0.1 * vdd, rising=False)
    low = low[low > high[0]]
    if low.size == 0:
        raise spice.SimulationError("p0 never swings back low")

    # cycle-by-cycle frequency against the reference, zero before the first cycle
    edges = measure.crossings(time, wave["v(p0)"], vdd / 2)
    edges = edges[edges > enable]
    if edges.size < LAST_CYCLES + 2:
        raise spice.SimulationError("p0 does not oscillate")
    cycle_time = np.concatenate(([enable], edges[1:]))
    cycle_frequency = np.concatenate(([0.0], 1 / np.diff(edges)))
    settle = measure.settling_time(cycle_time, cycle_frequency, reference, TOLERANCE * reference, start=enable)

    # differential mode over the last cycles
    last = edges[-LAST_CYCLES - 1:]
    final = measure.frequency_hz(last)
    p4 = measure.crossings(time, wave["v(p4)"], vdd / 2)
    antiphase = phases.antiphase_error(last[:-1], p4[p4 > last[0]], 1 / final)
    matched = abs(final / reference - 1) <= TOLERANCE
    start_ok = antiphase <= ANTIPHASE_LIMIT and matched

    spice.figure("start_ok", 1 if start_ok else 0)
    spice.figure("start_ns", (low[0] - enable) * 1e9)
    spice.figure("settle_us", settle * 1e6)
    spice.figure("reference_mhz", reference / 1e6)
    spice.figure("final_mhz", final / 1e6)
    spice.figure("antiphase_pct", 100 * antiphase)
    spice.figure("cpu_min", spice.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"ring_start: {failure}", file=sys.stderr)
        sys.exit(1)
