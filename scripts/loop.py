#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop.py    closed loop at one corner, two-run or whole
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alfa_lanes import calibration, loop_bench, spice
from alfa_lanes.lock import lock_report
from alfa_lanes.power import average_power_mw
from alfa_lanes.spur import UnlockedError, locked_spur_dbc

REFERENCE_PERIOD  = loop_bench.REFERENCE_PERIOD
SETTLING_ERROR    = -500e-12
SETTLING_TIME     = 2.4e-6
SETTLING_WINDOW   = 20
LOCKED_EDGES      = 5
TRANSISTOR_STEP   = -50e-12
TRANSISTOR_CYCLES = 10
WHOLE_TIME        = 2.4e-6


def note(text):
    print(f"# {text}", flush=True)


def figure(name, value, digits=4):
    spice.figure(name, value, digits)


# -----------------------------------------------------------------------------
# calibration at the corner
# -----------------------------------------------------------------------------

def prepared(n_div):
    setup = loop_bench.prepare(n_div)
    result, fit = setup.calibration, setup.fit
    note(f"calibration runs at {os.environ.get('SIGNOFF_CORNER', '?')}, N = {n_div}: band {result.band}"
         f" (searched {result.searched_band}), trim counts {result.count_low} and {result.count_high}")
    note("taps " + ", ".join(f"{side} {volts:.4f} V" for side, volts in setup.taps.items()))
    note("oscillator fit " + ", ".join(f"{volts:.4f} V {hertz / 1e6:.2f} MHz"
                                       for volts, hertz in zip(fit.vctrl, fit.frequency)))
    note(f"fit run state at {setup.state.time * 1e9:.2f} ns, {setup.state.lead * 1e9:.2f} ns before an fdiv edge:"
         f" {len(setup.state.nodes)} ring, buffer, load and divider nodes for the transistor run")
    figure("band", result.band)
    figure("pump_code", result.pump_code)
    figure("vctrl_preset_v", fit.lock_vctrl)
    figure("gain_mhz_per_v", fit.gain / 1e6)
    figure("divider_delay_ps", fit.divider_delay * 1e12)
    return setup


# -----------------------------------------------------------------------------
# settling run
# -----------------------------------------------------------------------------

def settling(setup):
    codes, fit = setup.codes, setup.fit
    run = loop_bench.settling_run(codes, fit, fit.lock_vctrl, SETTLING_ERROR, SETTLING_TIME)
    reference, errors = run.phase_errors()
    report = lock_report(run.reference, run.fdiv, run.vco, codes.n_div, calibration.REFERENCE_HZ,
                         cycles=SETTLING_WINDOW)
    settle = loop_bench.settle_time(reference, errors, reference[0])

    note("settling run: behavioural oscillator and divider, PFD, pump, filter, tune_force and bias"
         f" on transistors, {SETTLING_TIME * 1e6:.1f} us")
    note(f"first phase error {errors[0] * 1e12:.1f} ps at {reference[0] * 1e9:.2f} ns;"
         f" lock window {report.window_start_s * 1e6:.3f} to {report.window_end_s * 1e6:.3f} us")
    lock_figures(report, settle, "settling run", "settling_")
    figure("settling_drift_ps", report.drift_s * 1e12)
    figure("vctrl_lock_v", run.value_at("v(vctrl)", report.window_end_s - 1e-9))
    pump_timing(run, report, "settling run")
    return run, report


def lock_figures(report, settle, what, prefix=""):
    """The lock test's verdict, settling time, phase offset and frequency error of one run."""
    for reason in report.reasons:
        note(f"{what} not locked: {reason}")
    figure(f"{prefix}locked", int(report.locked))
    if settle is None:
        note(f"{what}: phase error still above 50 ps at its last reference edge")
    else:
        figure("settle_us", settle * 1e6)
    figure(f"{prefix}phase_offset_ps", report.static_phase_offset_s * 1e12)
    figure(f"{prefix}frequency_error_ppm", report.frequency_error * 1e6)


def pump_timing(run, report, what, prefix=""):
    """Mean up and dn widths and PFD delays over the lock window, for the static phase offset."""
    try:
        pulses = loop_bench.pump_pulses(run.wave, loop_bench.supply() / 2, run.reference, run.fdiv,
                                        report.window_start_s, report.window_end_s, prefix=prefix)
    except ValueError as garbled:
        note(f"{what}: no pump pulse timing, {garbled}")
        return
    note(f"pump pulses over the {what}'s lock window, {pulses.edges} reference edges")
    figure("up_width_ps", pulses.up_width * 1e12)
    figure("dn_width_ps", pulses.dn_width * 1e12)
    figure("ref_to_up_ps", pulses.up_delay * 1e12)
    figure("fdiv_to_dn_ps", pulses.dn_delay * 1e12)


# -----------------------------------------------------------------------------
# transistor cycles started in lock
# -----------------------------------------------------------------------------

def count_and_step(run, n_div, reference, errors, step_edge):
    """Oscillator edges in every fdiv period over REFERENCE, and the step's correction.

    The step falls at reference edge STEP_EDGE; its correction is read from
    the mean phase of the LOCKED_EDGES edges before it, with vctrl just
    before each edge from STEP_EDGE on.
    """
    counts = loop_bench.cycle_counts(run.fdiv, run.vco, reference[0] - REFERENCE_PERIOD / 2,
                                     reference[-1] + REFERENCE_PERIOD / 2)
    vctrl = np.array([run.value_at("v(vctrl)", edge - 1e-9) for edge in reference[step_edge:]])
    locked_phase = float(np.mean(errors[step_edge - LOCKED_EDGES:step_edge]))
    return counts, locked_phase, loop_bench.correction(errors[step_edge:] - locked_phase, vctrl)


def step_and_count_figures(fix, counts, n_div, what, last_edge):
    """The step's figures and the count's; whether the step was corrected and every count was N_DIV."""
    figure("step_start_ps", fix.first_error_s * 1e12)
    figure("step_end_ps", fix.last_error_s * 1e12)
    figure("step_remaining", fix.remaining)
    figure("vctrl_step_mv", fix.vctrl_step_v * 1e3)
    figure("correction", int(fix.falls and fix.right_sign))
    note(f"count over the fdiv periods of the {what}'s reference edges 0 to {last_edge}")
    figure("count_errors", int(np.count_nonzero(counts != n_div)))
    return fix.falls and fix.right_sign and not np.any(counts != n_div)


def transistor(setup, settling_run, settling_report):
    """Locked edges for the lock test, spur and power, then a phase step and its correction.

    The step makes fdiv early, so a ring that still speeds up after release
    works against the correction.
    """
    codes = setup.codes
    start = settling_run.state_at(settling_report.window_end_s - 1e-9)
    offset = settling_report.static_phase_offset_s
    edges = TRANSISTOR_CYCLES
    run = loop_bench.transistor_run(codes, setup.state, start, offset, edges,
                                    driver_delay=settling_run.driver_delay, step_edge=LOCKED_EDGES,
                                    phase_step=TRANSISTOR_STEP)
    reference, errors = run.phase_errors()
    reference, errors = reference[:edges + 1], errors[:edges + 1]

    # free ring over the last fdiv period before the pump is enabled
    paired = reference[0] + errors[0]
    free = loop_bench.free_frequency_error(run.fdiv, run.fdiv[np.searchsorted(run.fdiv, paired - 1e-9) - 1],
                                           codes.n_div)

    # lock over the edges before the step
    report = lock_report(reference[:LOCKED_EDGES], run.fdiv, run.vco, codes.n_div, calibration.REFERENCE_HZ,
                         cycles=LOCKED_EDGES)
    locked_span = f"reference edges 0 to {LOCKED_EDGES - 1}"
    step_span = f"reference edges {LOCKED_EDGES} to {edges}"

    counts, locked_phase, fix = count_and_step(run, codes.n_div, reference, errors, LOCKED_EDGES)

    note(f"transistor run: every block on transistors from the settling run's vctrl {start.vctrl:.5f} V,"
         f" placed at its offset of {offset * 1e12:.1f} ps; the reference steps {-TRANSISTOR_STEP * 1e12:.0f} ps"
         f" later at edge {LOCKED_EDGES}")
    note("phase errors (ps), edge 0 on: " + " ".join(f"{value * 1e12:.1f}" for value in errors))
    note(f"fdiv periods counted: {counts.size}, oscillator edges in each: {sorted(set(counts.tolist()))}")
    note("frequency error of the free ring over the fdiv period before the pump is enabled")
    figure("free_frequency_error_ppm", free * 1e6)
    for reason in report.reasons:
        note(f"transistor run, {locked_span}, not locked: {reason}")
    note(f"lock test of the transistor run over {locked_span}")
    figure("transistor_locked", int(report.locked))
    figure("phase_offset_ps", report.static_phase_offset_s * 1e12)
    figure("frequency_error_ppm", report.frequency_error * 1e6)
    note(f"correction over the transistor run's {step_span}, from the locked phase of {locked_phase * 1e12:.1f} ps")
    passed = step_and_count_figures(fix, counts, codes.n_div, "transistor run", edges) and report.locked
    return run, report, passed, locked_span


# -----------------------------------------------------------------------------
# runs
# -----------------------------------------------------------------------------

def spur_and_power(run, report, window):
    try:
        spur = locked_spur_dbc(report, run.vco)
    except UnlockedError as unlocked:
        note(f"no spur: {unlocked}")
    else:
        note(f"spur_dbc from the {window}")
        figure("spur_dbc", spur)
    power = average_power_mw(run.wave["time"], run.wave["i(vdd)"], loop_bench.supply(),
                             report.window_start_s, report.window_end_s)
    note(f"power_mw from the {window}, core supply with the buffers driving their loads")
    figure("power_mw", power)


def cost(what, started, simulated=None):
    seconds = spice.cpu_seconds() - started
    rate = "" if simulated is None else f", {seconds / (simulated * 1e9):.2f} s per simulated ns"
    note(f"{what} took {seconds / 60:.2f} CPU min{rate}")


def simulated_span(run):
    return run.wave["time"][-1] - run.wave["time"][0]


def two_runs(n_div):
    started = spice.cpu_seconds()
    setup = prepared(n_div)
    cost("calibration and fit runs", started)

    started = spice.cpu_seconds()
    settling_run, settling_report = settling(setup)
    cost("settling run", started, simulated_span(settling_run))

    started = spice.cpu_seconds()
    run, report, passed, window = transistor(setup, settling_run, settling_report)
    cost("transistor run", started, simulated_span(run))
    note("locked: settling run locked and transistor run counted, corrected and locked")
    figure("locked", int(settling_report.locked and passed))
    spur_and_power(run, report, f"transistor run, {window}")


def whole(n_div):
    """The whole loop on transistors from a placed phase error, then the reference step.

    The loop settles for WHOLE_TIME from SETTLING_ERROR; the lock test
    takes the last SETTLING_WINDOW edges before the step, and the same
    50 ps step as the transistor run of the two-run scheme follows, with
    LOCKED_EDGES reference edges to correct it.
    """
    setup = prepared(n_div)
    codes, fit = setup.codes, setup.fit
    settle_edges = int(round(WHOLE_TIME / REFERENCE_PERIOD))
    edges = settle_edges + LOCKED_EDGES
    started = spice.cpu_seconds()
    run = loop_bench.transistor_run(codes, setup.state, loop_bench.StartState.settled(fit.lock_vctrl),
                                    SETTLING_ERROR, edges, name="loop_whole", step_edge=settle_edges,
                                    phase_step=TRANSISTOR_STEP)
    cost("whole loop run", started, simulated_span(run))
    reference, errors = run.phase_errors()
    reference, errors = reference[:edges + 1], errors[:edges + 1]
    report = lock_report(reference[:settle_edges], run.fdiv, run.vco, codes.n_div, calibration.REFERENCE_HZ,
                         cycles=SETTLING_WINDOW)
    settle = loop_bench.settle_time(reference[:settle_edges], errors[:settle_edges], reference[0])
    span = f"{report.window_start_s * 1e6:.3f} to {report.window_end_s * 1e6:.3f} us"
    note(f"whole loop on transistors from vctrl {fit.lock_vctrl:.5f} V, first phase error"
         f" {errors[0] * 1e12:.1f} ps, {settle_edges} reference cycles; lock test over {span}")
    lock_figures(report, settle, "whole loop run", "settling_")
    figure("vctrl_lock_v", run.value_at("v(vctrl)", report.window_end_s - 1e-9))
    pump_timing(run, report, "whole loop run", prefix="xcore.")

    counts, locked_phase, fix = count_and_step(run, codes.n_div, reference, errors, settle_edges)
    note(f"phase errors (ps) from edge {settle_edges - LOCKED_EDGES}: "
         + " ".join(f"{value * 1e12:.1f}" for value in errors[settle_edges - LOCKED_EDGES:]))
    note(f"fdiv periods counted: {counts.size}, oscillator edges in each: {sorted(set(counts.tolist()))}")
    note(f"correction over reference edges {settle_edges} to {edges}, the reference stepping"
         f" {-TRANSISTOR_STEP * 1e12:.0f} ps later at edge {settle_edges},"
         f" from the locked phase of {locked_phase * 1e12:.1f} ps")
    passed = step_and_count_figures(fix, counts, codes.n_div, "whole loop run", edges)
    note("locked: lock test passed before the step, every count N and the step corrected")
    figure("locked", int(report.locked and passed))
    spur_and_power(run, report, f"whole loop run, {span}")


def main():
    parser = argparse.ArgumentParser(description="Closed loop at the signoff corner.")
    parser.add_argument("--whole", action="store_true",
                        help="the whole loop on transistors until settled (also PLL_LOOP=whole)")
    arguments = parser.parse_args()
    n_div = int(os.environ.get("PLL_N", "16"))
    mode = os.environ.get("PLL_LOOP", "two-run")
    if mode not in ("two-run", "whole"):
        raise ValueError(f"PLL_LOOP is {mode!r}, not two-run or whole")
    try:
        if arguments.whole or mode == "whole":
            whole(n_div)
        else:
            two_runs(n_div)
    finally:
        figure("cpu_min", spice.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, loop_bench.LoopError, calibration.CalibrationError,
            calibration.TrimError, ValueError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)
