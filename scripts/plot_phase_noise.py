#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_phase_noise.py    output phase noise by source, estimated
# -----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT    = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "build/signoff/pll.sim.model/spec/model/tt/jitter_phase_noise.json"
LABELS  = {
    "ring":      "ring devices",
    "v2i":       "V-to-I and fixed share",
    "bias":      "bias",
    "pump":      "pump and replica amplifier",
    "r1":        "R1",
    "reference": "reference floor",
}


def load(path):
    """Spectra that model.jitter wrote beside its run."""
    if not path.is_file():
        raise ValueError(f"{path}: no spectra, so the model bench has not run there")
    try:
        content = json.loads(path.read_text())
        frequency = content["frequency_hz"]
        output = {name: content["output_dbc"][name] for name in LABELS}
        figures = content["figures"]
        run, corner = content["run"], content["corner"]
    except (json.JSONDecodeError, KeyError, TypeError) as broken:
        raise ValueError(f"{path}: not a jitter spectra file ({broken})") from None
    if any(len(values) != len(frequency) for values in output.values()):
        raise ValueError(f"{path}: a spectrum's length differs from the frequency points")
    return content, frequency, output, figures, run, corner


def main():
    parser = argparse.ArgumentParser(description="Plot the estimated output phase noise by source.")
    parser.add_argument("spectra", type=Path, nargs="?", default=DEFAULT,
                        help="jitter_phase_noise.json (the worst band) from a model bench run")
    parser.add_argument("output", type=Path, nargs="?", default=ROOT / "doc/plots/phase_noise_tt.png")
    arguments = parser.parse_args()

    try:
        content, frequency, output, figures, run, corner = load(arguments.spectra)
    except ValueError as failure:
        print(f"plot_phase_noise: {failure}", file=sys.stderr)
        sys.exit(1)

    figure, axes = plt.subplots(figsize=(7.5, 4), dpi=90)
    for name, label in LABELS.items():
        share = figures[f"jitter_{name}_ps"]
        axes.semilogx(frequency, output[name], label=f"{label}, {share:.2f} ps", linewidth=1)
    axes.semilogx(frequency, content["total_dbc"], color="black", linewidth=1.6,
                  label=f"total, {figures['jitter_ps']:.2f} ps rms")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(max(min(content["total_dbc"]) - 60, -200), max(content["total_dbc"]) + 10)
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0)
    # The run's folder is a local build path, so the title keeps the bench and corner alone.
    band = f", band {content['band']}" if "band" in content else ""
    axes.set_title(f"Output phase noise by source at {corner}, N = {content['n_div']}{band} (estimate, model)\n"
                   f"{run.split(',')[0]}, {content['started']} UTC", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
