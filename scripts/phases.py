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
from alfa_lanes.ring_bench import (BAND_RATIO, MARGIN, SAMPLER_LOAD, SEARCH_CYCLES, SEARCH_FRACTION, SEARCH_LENGTH,
                                   START_BAND, START_CEILING, START_SAVED, START_STOP, TAP_RATIO, frequency_steps,
                                   oscillator)

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

N_DIV           = 16
TARGET_HZ       = N_DIV * calibration.REFERENCE_HZ
TOLERANCE       = 0.01
PHASE_STEPS     = 200

# Spacing is read over the first WINDOW_CYCLES periods that agree within
# SETTLE_FRACTION, and a run that has none fails. Under that spread the worst
# error reads within 0.05 ps of its value over later periods.
WINDOW_CYCLES   = 5
SETTLE_FRACTION = 0.002
PHASE_CYCLES    = 16

# The first sample of each corner also measures the circuit without mismatch.
NOMINAL_SEED    = "1"

# With --draw D the bench runs sample S of signoff's draw D (seed
# D * DRAW_SEEDS + S), as signoff sim --seed D numbers them.
DRAW_SEEDS      = 10000
SEED_OPTION     = re.compile(r"^(\.option\s+seed\s*=\s*)(\d+)", re.IGNORECASE | re.MULTILINE)

HELD            = r"p\d|out\d|xring\..+|xbuf\d\..+|xsam\d\..+|xdum\d\..+"
SWING           = 1e-3
OUTPUTS         = [f"v(out{k})" for k in range(phases.PHASES)]
TAPS            = ("vtap_lo", "vtap_mid", "vtap_hi")
MISMATCH        = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def ring_run(name, band, vctrl, start, commands):
    """Oscillator enabled throughout, started from START, run through COMMANDS."""
    # The ring is enabled from the operating point, so no run waits out the
    # start-up after a rising enable. The .ic values hold only for the
    # operating point. From a state, they set the ring, buffer and load nodes
    # that were moving and leave the bias to the operating point.
    body = oscillator(f"{vctrl:.6f}", band, "{vdd}", "{vdd}")
    if start is None:
        body += ".ic v(p0)=0 v(p4)={vdd}\n"
    else:
        body += "".join(f".ic v({node})={value:.6g}\n" for node, value in start.items())
    body += "\n".join([".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale",
                       "set wr_vecnames", "set filetype=binary", *commands, ".endc"]) + "\n"
    before = spice.cpu_seconds()
    log = spice.run(name, body, includes=[SAMPLER_LOAD])
    print(f"# {name}: simulator CPU {spice.cpu_seconds() - before:.1f} s", file=sys.stderr)
    return log


def transient(step, stop, wave, start=0.0):
    return [f"tran {step:.4g} {stop:.6g} {start:.6g} {step:.4g}",
            f"wrdata {wave} v(vdd) {' '.join(OUTPUTS)}"]


def output_edges(wave):
    wave = spice.read_wrdata(Path(spice.corner()[2]) / wave, ["time", "v(vdd)", *OUTPUTS])
    level = np.mean(wave["v(vdd)"]) / 2
    return [measure.crossings(wave["time"], wave[output], level) for output in OUTPUTS]


def settled_frequency(name, wave, ceiling):
    """Phase 0's frequency over its first settled stretch, checked against the step's CEILING."""
    edges = output_edges(wave)[0]
    first, last = phases.settled_stretch(edges, SEARCH_CYCLES, SEARCH_FRACTION)
    frequency = (last - first) / (edges[last] - edges[first])
    if frequency > ceiling:
        raise spice.SimulationError(f"{name}: {frequency / 1e6:.1f} MHz is above the "
                                    f"{ceiling / 1e6:.0f} MHz that set the step")
    return frequency


def taps_from(log, name):
    hit = re.search(r"^taps\s+(\S+)\s+(\S+)\s+(\S+)\s*$", log, re.MULTILINE)
    if not hit:
        raise spice.SimulationError(f"{name}: the operating point gave no taps")
    return dict(zip(TAPS, map(float, hit.groups())))


def end_state(name):
    """Voltages at the end of a run of the ring's moving nodes, from its raw file."""
    names, values = phases.read_raw(Path(spice.corner()[2]) / name)
    if "v(out0)" not in names:
        raise spice.SimulationError(f"{name}: no v(out0)")
    out0 = values[:, names.index("v(out0)")]
    edges = measure.crossings(values[:, 0], out0, (out0.max() + out0.min()) / 2, minimum=3)
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    return phases.held_nodes(names, values, HELD, period, SWING)


# -----------------------------------------------------------------------------
# Band and tuning voltage
# -----------------------------------------------------------------------------

def start_run(name):
    """Taps, then the ring at the mid tap from p0 and p4 held apart; its frequency and end state."""
    step = 1 / (frequency_steps() * START_CEILING)
    commands = ["op", *[f"set {tap} = $&v({tap})" for tap in TAPS], "echo taps $" + " $".join(TAPS),
                "alter vctrl dc = $vtap_mid", *transient(step, START_STOP, f"{name}.txt", START_STOP - START_SAVED),
                f"write {name}.raw"]
    log = ring_run(name, START_BAND, 0.9, None, commands)
    taps = taps_from(log, name)

    # settled by the end of the run
    edges = output_edges(f"{name}.txt")[0]
    try:
        phases.settled_stretch(edges[-WINDOW_CYCLES - 1:], WINDOW_CYCLES, SETTLE_FRACTION)
    except ValueError as failure:
        raise spice.SimulationError(f"{name}: not settled by {START_STOP * 1e9:.0f} ns ({failure})") from None
    frequency = WINDOW_CYCLES / (edges[-1] - edges[-WINDOW_CYCLES - 1])
    if frequency > START_CEILING:
        raise spice.SimulationError(f"{name}: {frequency / 1e6:.1f} MHz is above the step's ceiling")
    return taps, frequency, end_state(f"{name}.raw")


def frequency_run(name, band, vctrl, state, floor, ceiling):
    """Frequency of one band at VCTRL from STATE, expected between FLOOR and CEILING."""
    ring_run(name, band, vctrl, state, transient(1 / (frequency_steps() * ceiling), SEARCH_LENGTH / floor,
                                                f"{name}.txt"))
    return settled_frequency(name, f"{name}.txt", ceiling)


def band_frequency(name, band, vctrl, start_frequency, state):
    """One band at VCTRL, from the start run's state."""
    return frequency_run(name, band, vctrl, state,
                         start_frequency / BAND_RATIO ** max(START_BAND - band, 0) / MARGIN,
                         start_frequency * BAND_RATIO ** max(band - START_BAND, 0) * MARGIN)


def tap_frequencies(name, band, voltages, middle, state):
    """One band at each of VOLTAGES, one transient each from the start run's state."""
    ceiling, floor = middle * TAP_RATIO, middle / TAP_RATIO
    commands = []
    for index, vctrl in enumerate(voltages):
        commands += [f"alter vctrl dc = {vctrl:.6f}",
                     *transient(1 / (frequency_steps() * ceiling), SEARCH_LENGTH / floor, f"{name}_{index}.txt"),
                     "destroy all"]
    ring_run(name, band, voltages[0], state, commands)
    return [settled_frequency(f"{name} at {vctrl:.3f} V", f"{name}_{index}.txt", ceiling)
            for index, vctrl in enumerate(voltages)]


def calibrate(name, taps, start_frequency, state):
    """Band by the calibration rules, and its frequency at the low, mid and high taps.

    Only the bands that the search asks for are run, and the start run
    stands for its own band at the mid tap.
    """
    middle = {START_BAND: start_frequency}
    trimmed = {}

    def mid_frequency(band):
        if band not in middle:
            middle[band] = band_frequency(f"{name}_band{band}", band, taps["vtap_mid"], start_frequency, state)
        return middle[band]

    def search_count(band):
        return calibration.window_count(mid_frequency(band), N_DIV, calibration.SEARCH_CYCLES)

    def trim_counts(band):
        if band not in trimmed:
            low, high = tap_frequencies(f"{name}_taps_b{band}", band, [taps["vtap_lo"], taps["vtap_hi"]],
                                        mid_frequency(band), state)
            trimmed[band] = (low, middle[band], high)
        low, _, high = trimmed[band]
        return tuple(calibration.window_count(f, N_DIV, calibration.TRIM_CYCLES) for f in (low, high))

    band = calibration.calibrate(search_count, trim_counts).band
    print(f"# {name}: MHz at the mid tap, " + ", ".join(f"band {k} {middle[k] / 1e6:.1f}" for k in sorted(middle)),
          file=sys.stderr)
    return band, trimmed[band]


# -----------------------------------------------------------------------------
# Phase runs
# -----------------------------------------------------------------------------

def phase_run(name, band, vctrl, state, cycles):
    """Spacing errors and frequency over the first settled stretch of a run of CYCLES periods."""
    step = 1 / (PHASE_STEPS * TARGET_HZ * (1 + TOLERANCE))
    ring_run(name, band, vctrl, state, transient(step, cycles / TARGET_HZ, f"{name}.txt"))

    edges = output_edges(f"{name}.txt")
    try:
        first, last = phases.settled_stretch(edges[0], WINDOW_CYCLES, SETTLE_FRACTION)
    except ValueError as failure:
        raise spice.SimulationError(f"{name}: unsettled at the end of the run ({failure})") from None
    stretch = phases.stretch_edges(edges, first, last)
    period = phases.common_period(stretch)
    print(f"# {name}: settled from cycle {first}, read over cycles {first} to {last}", file=sys.stderr)
    return phases.spacing_errors(stretch, period), 1 / period


def spacing_at_target(name, band, vctrl, gain, state, cycles):
    """Phase run at VCTRL, retuned once by GAIN if the ring misses 800 MHz by over 1 %."""
    errors, frequency = phase_run(name, band, vctrl, state, cycles)
    if abs(frequency / TARGET_HZ - 1) > TOLERANCE:
        vctrl += (TARGET_HZ - frequency) / gain
        name += "_again"
        errors, frequency = phase_run(name, band, vctrl, state, cycles)
    if abs(frequency / TARGET_HZ - 1) > TOLERANCE:
        raise spice.SimulationError(f"{name}: the ring runs at {frequency / 1e6:.1f} MHz, not 800 MHz")
    return errors, frequency, vctrl, name


# -----------------------------------------------------------------------------
# One circuit: search, then the phase run at 800 MHz
# -----------------------------------------------------------------------------

def spacing_of(label):
    """Band and tuning voltage searched on the circuit that the header gives, then its spacing.

    Each circuit searches its own band and vctrl, as the loop would set them
    for that ring; its phase run starts from the start run's state.
    """
    taps, start_frequency, start_state = start_run(f"{label}_start")
    band, frequencies = calibrate(label, taps, start_frequency, start_state)
    voltages = [taps[tap] for tap in TAPS]
    vctrl = phases.tuning_voltage(voltages, frequencies, TARGET_HZ)
    gain = phases.tuning_gain(voltages, frequencies, vctrl)
    errors, frequency, vctrl, _ = spacing_at_target(label, band, vctrl, gain, start_state, PHASE_CYCLES)
    report(label, errors, frequency, band, vctrl)
    return errors, frequency, band, vctrl


def nominal_header():
    """The sample's header with mismatch switched off, written beside it."""
    header, _, run_dir = spice.corner()
    text = header.read_text()
    if len(MISMATCH.findall(text)) != 1:
        raise spice.SimulationError(f"{header}: SIGNOFF_SEED is set but the header does not switch mismatch on")
    nominal = run_dir / "nominal_header.spice"
    nominal.write_text(MISMATCH.sub(".param MC_MM_SWITCH=0", text))
    return nominal


def drawn_header(draw):
    """The sample's header with its seed moved to DRAW, written beside it."""
    header, _, run_dir = spice.corner()
    text = header.read_text()
    seeds = SEED_OPTION.findall(text)
    if len(seeds) != 1 or int(seeds[0][1]) >= DRAW_SEEDS:
        raise spice.SimulationError(f"{header}: no single seed of the first draw to move to draw {draw}")
    drawn = run_dir / f"draw{draw}_header.spice"
    drawn.write_text(SEED_OPTION.sub(lambda match: f"{match.group(1)}{draw * DRAW_SEEDS + int(match.group(2))}", text))
    return drawn


@contextmanager
def models(header):
    """Runs inside the block read HEADER in place of the one signoff wrote."""
    sample = os.environ["SIGNOFF_HEADER"]
    os.environ["SIGNOFF_HEADER"] = str(header)
    try:
        yield
    finally:
        os.environ["SIGNOFF_HEADER"] = sample


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def report(label, errors, frequency, band, vctrl):
    pairs = " ".join(f"{error * 1e12:+.2f}" for error in errors)
    print(f"# {label}: band {band}, vctrl {vctrl:.4f} V, {frequency / 1e6:.1f} MHz, "
          f"spacing errors out0-out1 to out7-out0 (ps) {pairs}", file=sys.stderr)


def main(arguments):
    spice.corner()
    seed = os.environ.get("SIGNOFF_SEED")
    draw = int(arguments[arguments.index("--draw") + 1]) if "--draw" in arguments else None
    if draw is not None:
        if not seed:
            raise spice.SimulationError("--draw needs a sample: SIGNOFF_SEED is not set")
        with models(drawn_header(draw)):
            errors, frequency, band, vctrl = spacing_of("sample")
    else:
        errors, frequency, band, vctrl = spacing_of("sample" if seed else "nominal")
    spice.figure("spacing_error_ps", abs(phases.worst_spacing_error(errors)[1]) * 1e12)

    # The circuit without mismatch: the run without a seed is that circuit,
    # and the first sample of each corner measures it beside its own.
    if not seed:
        nominal = errors
    elif seed == NOMINAL_SEED and draw is None:
        with models(nominal_header()):
            nominal = spacing_of("nominal")[0]
    else:
        nominal = None
    if nominal is not None:
        spice.figure("nominal_spacing_error_ps", abs(phases.worst_spacing_error(nominal)[1]) * 1e12)
    spice.figure("frequency_mhz", frequency / 1e6)
    spice.figure("band", band)
    spice.figure("vctrl_v", vctrl)
    spice.figure("cpu_min", spice.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, calibration.CalibrationError, calibration.TrimError, ValueError) as failure:
        print(f"phases: {failure}", file=sys.stderr)
        sys.exit(1)
