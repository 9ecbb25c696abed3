# -----------------------------------------------------------------------------
# ring_start.py    ring start-up from rest and settling of its frequency
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from alfa_lanes import measure, spice
from alfa_lanes.ring_bench import INCLUDES, oscillator

BAND = 3
VCTRL = 0.9
STOP_US = 0.6
LAST_CYCLES = 20
SETTLE_TOLERANCE = 0.01
FREQUENCY_MATCH = 0.02
ANTIPHASE_LIMIT = 0.1


def reference_frequency(run_dir):
    """Band 3 at 0.9 V as the bands bench runs it: bias settled, ring enabled at 1 ns."""
    body = oscillator(VCTRL, BAND, "{vdd}", "pulse(0 {vdd} 1n 100p 100p 1 2)") + """
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 25p 16n 0 25p
wrdata reference.txt v(p0) v(vddr)
.endc
"""
    spice.run("ring_start_reference", body, includes=INCLUDES)
    wave = spice.read_wrdata(run_dir / "reference.txt", names=["time", "v(p0)", "v(vddr)"])
    edges = measure.crossings(wave["time"], wave["v(p0)"], np.mean(wave["v(vddr)"]) / 2)
    return measure.frequency_hz(edges[edges > 7e-9])


def start_from_rest(run_dir):
    """Every node at 0 with the supplies up; one enable for bias, V-to-I and ring at 2 ns."""
    body = oscillator(VCTRL, BAND, None, "pulse(0 {vdd} 2n 100p 100p 1 2)", v2i_enable="en") + f"""
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 25p {STOP_US}u 0 25p uic
wrdata start.txt v(p0) v(p4) v(en) v(vddr)
.endc
"""
    spice.run("ring_start", body, includes=INCLUDES)
    return spice.read_wrdata(run_dir / "start.txt", names=["time", "v(p0)", "v(p4)", "v(en)", "v(vddr)"])


def antiphase_error(p0_edges, p4_edges, period):
    """Worst distance of p4's rising edges from half a period after p0's, in periods."""
    worst = 0.0
    for edge in p0_edges:
        later = p4_edges[p4_edges > edge]
        if later.size == 0:
            break
        worst = max(worst, abs((later[0] - edge) / period - 0.5))
    return worst


def main():
    _, _, run_dir = spice.corner()
    reference = reference_frequency(run_dir)
    wave = start_from_rest(run_dir)
    time, supply = wave["time"], wave["v(vddr)"]
    vdd = np.mean(supply)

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
    start = low[0] - enable

    # cycle-by-cycle frequency, zero before the first cycle
    edges = measure.crossings(time, wave["v(p0)"], vdd / 2)
    edges = edges[edges > enable]
    if edges.size < LAST_CYCLES + 2:
        raise spice.SimulationError("p0 does not oscillate")
    cycle_time = np.concatenate(([enable], edges[1:]))
    cycle_frequency = np.concatenate(([0.0], 1 / np.diff(edges)))
    final = measure.frequency_hz(edges[-LAST_CYCLES - 1:])
    settle = measure.settling_time(cycle_time, cycle_frequency, final, SETTLE_TOLERANCE * final, start=enable)

    p4_edges = measure.crossings(time, wave["v(p4)"], vdd / 2)
    last = edges[-LAST_CYCLES - 1:]
    antiphase = antiphase_error(last[:-1], p4_edges, 1 / final)
    matched = abs(final / reference - 1) <= FREQUENCY_MATCH
    start_ok = antiphase <= ANTIPHASE_LIMIT and matched

    spice.figure("start_ok", 1 if start_ok else 0)
    spice.figure("start_ns", start * 1e9)
    spice.figure("settle_us", settle * 1e6)
    print(f"# final {final / 1e6:.1f} MHz against {reference / 1e6:.1f} MHz from the bands setup, "
          f"p4 off antiphase by {antiphase:.3f} of a period; simulator CPU {spice.cpu_seconds():.0f} s",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"ring_start: {failure}", file=sys.stderr)
        sys.exit(1)
