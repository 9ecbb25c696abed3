#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ring_top.py    highest band at the high trim tap
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alfa_lanes import bands, measure, spice
from alfa_lanes.ring_bench import SAMPLER_LOAD, bias_taps, frequency_steps, oscillator, transient

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

# The ring is enabled from the settled bias and read after START_PERIODS of
# FLOOR_HZ, when its gate lines have recovered from the start. FLOOR_HZ and
# CEILING_HZ only size the run and its step; a band outside them fails.
BAND            = 7
ENABLE_AT       = 0.5e-9
START_PERIODS   = 20
SETTLE_PERIODS  = 2
PERIODS         = 3
FLOOR_HZ        = 600e6
CEILING_HZ      = 1.5e9


def main():
    taps = bias_taps("ring_top_op")
    vdd, vctrl = taps["vdd"], taps["vtap_hi"]
    settled = ENABLE_AT + START_PERIODS / FLOOR_HZ
    stop = settled + (SETTLE_PERIODS + PERIODS + 1) / FLOOR_HZ
    step = 1 / (frequency_steps() * CEILING_HZ)
    enable = f"pulse(0 {{vdd}} {ENABLE_AT:.4g} 100p 100p 1 2)"
    body = oscillator(f"{vctrl:.6g}", BAND, "{vdd}", enable) + transient(step, stop, "ring_top", ["v(p0)"])
    spice.run("ring_top", body, includes=[SAMPLER_LOAD])

    wave = spice.read_wrdata(Path(spice.corner()[2]) / "ring_top.txt", names=["time", "v(p0)"])
    edges = measure.crossings(wave["time"], wave["v(p0)"], vdd / 2)
    try:
        frequency = bands.settled_frequency(edges, settled, stop, SETTLE_PERIODS, PERIODS)
    except ValueError as failure:
        raise spice.SimulationError(f"band {BAND} at the high tap, {vctrl:.4f} V: {failure}") from None
    if not FLOOR_HZ <= frequency <= CEILING_HZ:
        raise spice.SimulationError(f"band {BAND} at the high tap runs at {frequency / 1e6:.1f} MHz, outside the "
                                    f"{FLOOR_HZ / 1e6:.0f} to {CEILING_HZ / 1e6:.0f} MHz that sized its run")

    spice.figure("vtap_hi_v", vctrl)
    spice.figure("f_high_tap_mhz", frequency / 1e6)
    spice.figure("cpu_min", spice.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"ring_top: {failure}", file=sys.stderr)
        sys.exit(1)
