#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_lock.py    lock plot from a loop bench run
# -----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alfa_lanes import measure, spice
from alfa_lanes.lock import nearest_phase_errors


def phase_errors(wave, level):
    reference = measure.crossings(wave["time"], wave["v(ref)"], level)
    fdiv = measure.crossings(wave["time"], wave["v(fdiv)"], level)
    return reference, nearest_phase_errors(reference, fdiv)


def main():
    parser = argparse.ArgumentParser(description="Plot the settling run and the transistor cycles of a loop run.")
    parser.add_argument("run", type=Path, help="loop bench run folder with loop_settling.txt and loop_transistor.txt")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    columns = ["v(ref)", "v(fdiv)", "v(vctrl)"]
    settling = spice.read_wrdata(arguments.run / "loop_settling.txt", columns)
    transistor = spice.read_wrdata(arguments.run / "loop_transistor.txt", columns)
    level = arguments.vdd / 2
    settle_edges, settle_errors = phase_errors(settling, level)
    _, cycle_errors = phase_errors(transistor, level)

    figure = plt.figure(figsize=(7, 4.2), dpi=100)
    grid = figure.add_gridspec(2, 2, width_ratios=(2, 1))
    phase = figure.add_subplot(grid[0, 0])
    tune = figure.add_subplot(grid[1, 0], sharex=phase)
    cycles = figure.add_subplot(grid[:, 1])

    # settling run
    phase.plot(settle_edges * 1e6, settle_errors * 1e12, ".-", markersize=2, linewidth=0.8)
    phase.axhspan(-50, 50, color="0.9")
    phase.set_ylabel("fdiv - ref (ps)")
    phase.set_title("settling run", fontsize=9)
    tune.plot(settling["time"] * 1e6, settling["v(vctrl)"], linewidth=0.6)
    tune.set_ylabel("vctrl (V)")
    tune.set_xlabel("time (us)")

    # transistor cycles
    cycles.plot(np.arange(cycle_errors.size), cycle_errors * 1e12, "o-", markersize=3)
    cycles.axhline(0, color="0.6", linewidth=0.6)
    cycles.set_xlabel("reference edge")
    cycles.set_ylabel("fdiv - ref (ps)")
    cycles.set_title("transistor cycles", fontsize=9)

    figure.suptitle(arguments.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
