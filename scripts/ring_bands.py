# -----------------------------------------------------------------------------
# ring_bands.py    ring frequency of every band across the tuning window
# -----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from alfa_lanes import bands, measure, spice
from alfa_lanes.ring_bench import INCLUDES, oscillator

WINDOW = (0.45, 0.9, 1.35)
STOP_NS = 16
SETTLED_NS = 7
TARGET_MHZ = 800


def operating_point():
    """Supply and trim taps from the bias block's operating point."""
    body = oscillator(0.9, 0, "{vdd}", "0") + """
.control
set num_threads=1
op
print v(vdd) v(vtap_lo) v(vtap_mid) v(vtap_hi)
.endc
"""
    log = spice.run("ring_bands_op", body, includes=INCLUDES)
    values = {}
    for name in ("vdd", "vtap_lo", "vtap_mid", "vtap_hi"):
        hit = re.search(rf"^v\({name}\)\s*=\s*(\S+)", log, re.MULTILINE)
        if not hit:
            raise spice.SimulationError(f"operating point gave no v({name})")
        values[name] = float(hit[1])
    return values


def sweep(points, vdd):
    """One transient a point, all in one simulator run."""
    steps = []
    for index, (band, vctrl) in enumerate(points):
        for bit in range(3):
            steps.append(f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}")
        steps += [f"alter vctrl dc={vctrl}",
                  f"tran 25p {STOP_NS}n 0 25p",
                  f"wrdata point{index}.txt v(p0) v(vddr) i(vring)",
                  "destroy all"]
    body = oscillator(0.9, 0, "{vdd}", "pulse(0 {vdd} 1n 100p 100p 1 2)") + """
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + "\n".join(steps) + "\n.endc\n"
    spice.run("ring_bands", body, includes=INCLUDES)


def frequency_and_power(path):
    """p0's frequency after the start-up, and the ring's supply power over the same cycles."""
    wave = spice.read_wrdata(path, names=["time", "v(p0)", "v(vddr)", "i(vring)"])
    time, supply = wave["time"], wave["v(vddr)"]
    edges = measure.crossings(time, wave["v(p0)"], np.mean(supply) / 2)
    edges = edges[edges > SETTLED_NS * 1e-9]
    if edges.size < 3:
        raise spice.SimulationError(f"{path}: p0 does not oscillate")
    inside = (time >= edges[0]) & (time <= edges[-1])
    power = -np.trapezoid(wave["i(vring)"][inside] * supply[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return measure.frequency_hz(edges) / 1e6, power * 1e3


def main():
    header, _, run_dir = spice.corner()
    taps = operating_point()
    points = [(band, vctrl) for band in range(8) for vctrl in WINDOW]
    points += [(0, taps["vtap_lo"]), (7, taps["vtap_hi"])]
    sweep(points, taps["vdd"])
    results = [frequency_and_power(run_dir / f"point{index}.txt") for index in range(len(points))]
    frequency = np.array([f for f, _ in results])
    grid = frequency[:24].reshape(8, 3)
    low, mid, high = grid[:, 0], grid[:, 1], grid[:, 2]

    spice.figure("f_low_mhz", min(low))
    spice.figure("f_high_mhz", max(high))
    for k in range(7):
        spice.figure("overlap_pct", bands.overlap_pct(low[k], high[k], low[k + 1], high[k + 1]))
    for k in range(8):
        spice.figure("span", bands.span(low[k], high[k]))
    for k in range(7):
        spice.figure("step", bands.step(mid[k], mid[k + 1]))
    for k in range(8):
        spice.figure("gain_mhz_per_v", bands.gain(low[k], high[k], WINDOW[0], WINDOW[-1]))
    for name, column in (("band_low_mhz", low), ("band_mid_mhz", mid), ("band_high_mhz", high)):
        for value in column:
            spice.figure(name, value)
    spice.figure("f_low_tap_mhz", frequency[24])
    spice.figure("f_high_tap_mhz", frequency[25])
    for name in ("vtap_lo", "vtap_mid", "vtap_hi"):
        spice.figure(f"{name}_v", taps[name])
    # the band search holds vctrl at the mid tap, so power is read there
    nearest = 3 * int(np.argmin(np.abs(mid - TARGET_MHZ))) + 1
    spice.figure("ring_power_mw", results[nearest][1])
    print(f"# power taken at band {points[nearest][0]}, vctrl {points[nearest][1]} V, "
          f"{frequency[nearest]:.1f} MHz; simulator CPU {spice.cpu_seconds():.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"ring_bands: {failure}", file=sys.stderr)
        sys.exit(1)
