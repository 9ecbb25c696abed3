#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_lock.py    lock transient plot from a loop bench run
# -----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alfa_lanes import measure, spice
from alfa_lanes.lock import nearest_phase_errors


def phase_errors(wave, level):
    reference = measure.crossings(wave["time"], wave["v(ref)"], level)
    fdiv = measure.crossings(wave["time"], wave["v(fdiv)"], level)
    return reference, nearest_phase_errors(reference, fdiv)


def main():
    parser = argparse.ArgumentParser(description="Plot fdiv phase error and vctrl of a loop run.")
    parser.add_argument("run", type=Path, help="loop bench run folder holding loop.txt")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    wave = spice.read_wrdata(arguments.run / "loop.txt", ["v(ref)", "v(fdiv)", "v(vctrl)"])
    reference, error = phase_errors(wave, arguments.vdd / 2)

    figure, (phase, tune) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    phase.plot(reference * 1e6, error * 1e12, ".-", markersize=3)
    phase.axhspan(-50, 50, color="0.9")
    phase.set_ylabel("fdiv - ref (ps)")
    phase.set_ylim(-2200, 600)
    tune.plot(wave["time"] * 1e6, wave["v(vctrl)"])
    tune.set_ylabel("vctrl (V)")
    tune.set_xlabel("time (us)")
    phase.set_title(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
