# -----------------------------------------------------------------------------
# phases.py    phase spacing of the loaded ring at 800 MHz
# -----------------------------------------------------------------------------

import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from alfa_lanes import calibration, measure, phases, spice
from alfa_lanes.ring_bench import oscillator

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

SAMPLER_LOAD   = Path(__file__).resolve().parents[1] / "benches" / "sampler_load.sp"
N_DIV          = 16
TARGET_HZ      = N_DIV * calibration.REFERENCE_HZ

# At ff the fastest band runs near 1.1 GHz, and a 25 ps step there is
# rejected so often that 12.5 ps takes half the CPU time.
FREQUENCY_STEP = 12.5e-12
PHASE_STEP     = 6.25e-12
RELEASE        = 0.5e-9
START_SETTLE   = 6e-9
SWEEP_ORDER    = (7, 6, 5, 4, 3, 2, 1, 0)
SWEEP_SETTLE   = 7e-9
FIRST_SEGMENT  = 9e-9
SEGMENT        = 4e-9
LAST_SEGMENT   = 6e-9
SEGMENT_SETTLE = 1e-9
TAP_STOP       = 10e-9
PHASE_CYCLES   = 6
TOLERANCE      = 0.01
OUTPUTS        = [f"v(out{k})" for k in range(phases.PHASES)]
TAPS           = ("vtap_lo", "vtap_mid", "vtap_hi")
MISMATCH       = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise spice.SimulationError("SIGNOFF_VDD is not set to a number") from None


def transient(max_step, stop, wave):
    return [f"tran {max_step:.4g} {stop:.6g} 0 {max_step:.4g}",
            f"wrdata {wave} v(vdd) {' '.join(OUTPUTS)}",
            "destroy all"]


def ring_run(name, vctrl, band, commands):
    """Oscillator with the ring enabled at RELEASE, run through COMMANDS; returns the log."""
    body = oscillator(vctrl, band, "{vdd}", f"pulse(0 {{vdd}} {RELEASE:.3g} 100p 100p 1 2)")
    body += "\n".join([".options method=trap klu", ".control", "set num_threads=1",
                       "set wr_singlescale", "set wr_vecnames", *commands, ".endc"]) + "\n"
    before = spice.cpu_seconds()
    log = spice.run(name, body, includes=[SAMPLER_LOAD])
    print(f"# {name}: simulator CPU {spice.cpu_seconds() - before:.1f} s", file=sys.stderr)
    return log


def read_taps():
    """Operating point, with each tap held in a variable that outlives the plot."""
    return ["op", *[f"set {tap} = $&v({tap})" for tap in TAPS], "echo taps $" + " $".join(TAPS)]


def taps_from(log, name):
    hit = re.search(r"^taps\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    if not hit:
        raise spice.SimulationError(f"{name}: the operating point gave no taps")
    return dict(zip(TAPS, map(float, hit.groups())))


def output_edges(wave):
    wave = spice.read_wrdata(Path(spice.corner()[2]) / wave, ["time", "v(vdd)", *OUTPUTS])
    level = np.mean(wave["v(vdd)"]) / 2
    return [measure.crossings(wave["time"], wave[output], level) for output in OUTPUTS]


def pwl(levels, starts):
    """Steps with 100 ps edges, each level held from its start time."""
    points = [f"0 {levels[0]:.6g}"]
    for previous, level, start in zip(levels, levels[1:], starts[1:]):
        points += [f"{start:.6g} {previous:.6g}", f"{start + 100e-12:.6g} {level:.6g}"]
    return "[ " + " ".join(points) + " ]"


# -----------------------------------------------------------------------------
# Band and tuning voltage
# -----------------------------------------------------------------------------

def band_sweep(name):
    """Every band at the mid tap, in one run with the band code stepped.

    The run starts in the fastest band, which settles soonest, and ends in
    the slowest, whose last segment is long enough to hold a whole period.
    """
    vdd = supply()
    starts = [0.0] + [FIRST_SEGMENT + SEGMENT * k for k in range(len(SWEEP_ORDER) - 1)]
    stop = starts[-1] + LAST_SEGMENT
    steps = [f"alter @vb{bit}[pwl] = " + pwl([vdd * (band >> bit & 1) for band in SWEEP_ORDER], starts)
             for bit in range(3)]
    log = ring_run(name, 0.9, SWEEP_ORDER[0], [*read_taps(), "alter vctrl dc = $vtap_mid", *steps,
                                               *transient(FREQUENCY_STEP, stop, f"{name}.txt")])
    edges = output_edges(f"{name}.txt")

    windows = [(SWEEP_SETTLE, FIRST_SEGMENT)]
    windows += [(start + SEGMENT_SETTLE, end) for start, end in zip(starts[1:], [*starts[2:], stop])]
    frequencies = {band: phases.window_frequency(edges, *window) for band, window in zip(SWEEP_ORDER, windows)}
    print("# " + name + ": MHz at the mid tap, band 0 to 7: "
          + " ".join(f"{frequencies[band] / 1e6:.1f}" for band in sorted(frequencies)), file=sys.stderr)
    return taps_from(log, name), frequencies


def settled_frequencies(name, band, vctrls):
    """One band's frequency at each tuning voltage, one transient each."""
    commands = read_taps()
    for index, vctrl in enumerate(vctrls):
        commands += [f"alter vctrl dc = {vctrl}", *transient(FREQUENCY_STEP, TAP_STOP, f"{name}_{index}.txt")]
    log = ring_run(name, 0.9, band, commands)
    frequencies = [phases.window_frequency(output_edges(f"{name}_{index}.txt"), START_SETTLE, TAP_STOP)
                   for index in range(len(vctrls))]
    return taps_from(log, name), frequencies


def calibrate(name):
    """Band by the calibration rules, the taps, and the band's frequency at each tap."""
    taps, mid = band_sweep(f"{name}_bands")
    trimmed = {}

    def search_count(band):
        return calibration.window_count(mid[band], N_DIV, calibration.SEARCH_CYCLES)

    def trim_counts(band):
        if band not in trimmed:
            low, high = settled_frequencies(f"{name}_taps_b{band}", band, ["$vtap_lo", "$vtap_hi"])[1]
            trimmed[band] = (low, mid[band], high)
        low, _, high = trimmed[band]
        return tuple(calibration.window_count(f, N_DIV, calibration.TRIM_CYCLES) for f in (low, high))

    band = calibration.calibrate(search_count, trim_counts).band
    return band, [taps[tap] for tap in TAPS], trimmed[band]


# -----------------------------------------------------------------------------
# Phase runs
# -----------------------------------------------------------------------------

def phase_run(name, band, vctrl):
    """Spacing errors and frequency over PHASE_CYCLES cycles after the start-up."""
    stop = START_SETTLE + (PHASE_CYCLES + 1) / TARGET_HZ
    ring_run(name, f"{vctrl:.6f}", band, transient(PHASE_STEP, stop, f"{name}.txt"))
    settled = [train[train >= START_SETTLE] for train in output_edges(f"{name}.txt")]
    period = phases.common_period(settled)
    return phases.spacing_errors(settled, period), 1 / period


def spacing_at_target(name, band, vctrl, gain):
    """Phase run at VCTRL, corrected once by GAIN if the ring misses 800 MHz by over 1 %."""
    errors, frequency = phase_run(name, band, vctrl)
    if abs(frequency / TARGET_HZ - 1) > TOLERANCE:
        vctrl += (TARGET_HZ - frequency) / gain
        errors, frequency = phase_run(f"{name}_again", band, vctrl)
    if abs(frequency / TARGET_HZ - 1) > TOLERANCE:
        raise spice.SimulationError(f"{name}: the ring runs at {frequency / 1e6:.1f} MHz, not 800 MHz")
    return errors, frequency, vctrl


def nominal_header():
    """The sample's header with mismatch switched off, written beside it."""
    header, _, run_dir = spice.corner()
    text = header.read_text()
    if len(MISMATCH.findall(text)) != 1:
        raise spice.SimulationError(f"{header}: SIGNOFF_SEED is set but the header does not switch mismatch on")
    nominal = run_dir / "nominal_header.spice"
    nominal.write_text(MISMATCH.sub(".param MC_MM_SWITCH=0", text))
    return nominal


@contextmanager
def models(header):
    """Runs inside the block read HEADER in place of the one signoff wrote."""
    sample = os.environ["SIGNOFF_HEADER"]
    os.environ["SIGNOFF_HEADER"] = str(header)
    try:
        yield
    finally:
        os.environ["SIGNOFF_HEADER"] = sample


def report(label, errors, frequency, band, vctrl):
    pairs = " ".join(f"{error * 1e12:+.2f}" for error in errors)
    print(f"# {label}: band {band}, vctrl {vctrl:.4f} V, {frequency / 1e6:.1f} MHz, "
          f"spacing errors out0-out1 to out7-out0 (ps) {pairs}", file=sys.stderr)


def main():
    nominal_models = nominal_header() if os.environ.get("SIGNOFF_SEED") else None
    band, voltages, frequencies = calibrate("sample")
    vctrl = phases.tuning_voltage(voltages, frequencies, TARGET_HZ)
    gain = phases.tuning_gain(voltages, frequencies, vctrl)
    errors, frequency, vctrl = spacing_at_target("sample", band, vctrl, gain)
    report("sample" if nominal_models else "nominal", errors, frequency, band, vctrl)

    # nominal: the same band, retuned from the sample's voltage by its gain
    nominal = errors
    if nominal_models:
        with models(nominal_models):
            shifted = settled_frequencies("nominal_tune", band, [f"{vctrl:.6f}"])[1][0]
            nominal_vctrl = vctrl + (TARGET_HZ - shifted) / gain
            nominal, nominal_frequency, nominal_vctrl = spacing_at_target("nominal", band, nominal_vctrl, gain)
        report("nominal", nominal, nominal_frequency, band, nominal_vctrl)

    spice.figure("spacing_error_ps", abs(phases.worst_spacing_error(errors)[1]) * 1e12)
    spice.figure("nominal_spacing_error_ps", abs(phases.worst_spacing_error(nominal)[1]) * 1e12)
    spice.figure("frequency_mhz", frequency / 1e6)
    spice.figure("band", band)
    spice.figure("vctrl_v", vctrl)
    spice.figure("cpu_min", spice.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, calibration.CalibrationError, calibration.TrimError, ValueError) as failure:
        print(f"phases: {failure}", file=sys.stderr)
        sys.exit(1)
