#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py    loop model fitted from the block runs
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alfa_lanes import spice
from alfa_lanes.calibration import REFERENCE_HZ
from model import blocks, jitter
from model.agreement import agreement, peak, zero_crossing
from model.loop import Loop
from model.params import TABLES, load_parameters, parameters_from_table, write_parameters
from model.sequence import cold_start
from model.trim import Extremes, calibrated, shifted_code, trim_points

ROOT     = Path(__file__).resolve().parents[1]
N_RANGE  = range(12, 17)
JITTER_N = 16


# -----------------------------------------------------------------------------
# bandwidth and margin after trim
# -----------------------------------------------------------------------------

def trimmed_figures(parameters, n_values):
    """bandwidth_mhz and phase_margin_deg for every band that reaches each target."""
    bandwidth, margin = Extremes(), Extremes()
    for n_div in n_values:
        for point in trim_points(parameters, n_div):
            label = (f"band {point.band}, N = {n_div}: lock at {point.vctrl:.3f} V, "
                     f"{parameters.gain_hz_per_v(point.band, point.vctrl) / 1e6:.0f} MHz/V, "
                     f"counts {point.low} and {point.high}")
            label += ", the band that calibration picks" if point.chosen else ""
            if point.code is None:
                print(f"# {label}: trim fails ({point.error}), printed as zero")
                spice.figure("bandwidth_mhz", 0)
                spice.figure("phase_margin_deg", 0)
                continue

            loop = Loop(parameters, point.band, n_div, point.code, vctrl=point.vctrl)
            degrees, crossover = loop.phase_margin()
            print(f"# {label}, code {point.code}, crossover {crossover / 1e6:.2f} MHz")
            spice.figure("bandwidth_mhz", loop.bandwidth_hz() / 1e6)
            spice.figure("phase_margin_deg", degrees)

            # the count difference one count either side
            for shift in (-1, 1):
                code = shifted_code(point, shift)
                case = (point.band, n_div, shift, code)
                if code is None:
                    bandwidth.add(0.0, case)
                    margin.add(0.0, case)
                    continue
                other = Loop(parameters, point.band, n_div, code, vctrl=point.vctrl)
                bandwidth.add(other.bandwidth_hz() / 1e6, case)
                margin.add(other.phase_margin()[0], case)
    print_worst(bandwidth, margin)


def print_worst(bandwidth, margin):
    if bandwidth.empty:
        return
    print("# With the count difference one count either side, over every band and N above:")
    for name, (value, case) in (("bandwidth_worst_low_mhz", bandwidth.lowest),
                                ("bandwidth_worst_high_mhz", bandwidth.highest),
                                ("phase_margin_worst_deg", margin.lowest)):
        band, n_div, shift, code = case
        where = f"code {code}" if code is not None else "the trim fails"
        print(f"# {name} from band {band}, N = {n_div}, difference {shift:+d}, {where}")
        spice.figure(name, value)


# -----------------------------------------------------------------------------
# cold start
# -----------------------------------------------------------------------------

def cold_start_figure(parameters, n_values):
    longest = 0.0
    for n_div in n_values:
        report = cold_start(parameters, n_div)
        phases = ", ".join(f"{name} {time * 1e6:.2f}" for name, time in report.phases.items())
        if report.locked:
            print(f"# N = {n_div}: locked after {report.time_s * 1e6:.2f} us (band {report.band}, "
                  f"code {report.pump_code}, counts {report.counts['low']} and {report.counts['high']}): "
                  f"{phases} us")
        else:
            print(f"# N = {n_div}: no lock, {report.error}; the run length, "
                  f"{report.time_s * 1e6:.2f} us, stands as the figure: {phases} us")
        longest = max(longest, report.time_s)
    spice.figure("cold_start_us", longest * 1e6)


# -----------------------------------------------------------------------------
# parameters and jitter
# -----------------------------------------------------------------------------

def print_parameters(parameters):
    print(f"# parameters of corner {parameters.corner}")
    spice.figure("r1_kohm", parameters.r1_ohm / 1e3)
    spice.figure("c1_pf", parameters.c1_f * 1e12)
    spice.figure("c2_pf", parameters.c2_f * 1e12)
    spice.figure("iu_ua", parameters.iu_a * 1e6)
    spice.figure("pfd_reset_ps", parameters.pfd_reset_s * 1e12)
    print("# pump charge against the phase error, with the core's drivers into the PFD: charge a second of "
          "error over the DC current, and the up pulse beyond the error")
    spice.figure("pump_pulse_gain", parameters.pulse_gain)
    spice.figure("pfd_offset_ps", parameters.pulse_offset_s * 1e12)
    spice.figure("tap_settle_us", parameters.tap_settle_s * 1e6)
    spice.figure("ring_start_ns", parameters.ring_start_s * 1e9)
    spice.figure("divider_delay_ps", parameters.divider_delay_s * 1e12)
    print(f"# tuning path, a {blocks.TUNING_STEP_V * 1e3:.0f} mV vctrl step of the ring in band {blocks.TUNING_BAND}: "
          "lag, then 50 % and 90 % times")
    for vctrl, lag, half, most in zip(parameters.tuning_vctrl, parameters.tuning_lag_s,
                                      parameters.tuning_t50_s, parameters.tuning_t90_s):
        print(f"#   {vctrl:.3f} V: {lag * 1e9:5.2f} ns, {half * 1e9:5.2f} ns, {most * 1e9:5.2f} ns")
        spice.figure("tuning_lag_ns", lag * 1e9)


def jitter_figures(parameters):
    """Random jitter estimate at N = 16 in every band between the trim taps, each at its own trim."""
    points = []
    for point in jitter.window_points(parameters, JITTER_N):
        loop = Loop(parameters, point.band, JITTER_N, point.code, vctrl=point.vctrl)
        points.append(jitter.BandPoint(point.band, point.vctrl, point.code, loop.transfers(),
                                       loop.kvco_hz_per_v, point.chosen))
    jitter.report(jitter.estimate_bands(points, parameters.r1_ohm, parameters.pfd_reset_s, n_div=JITTER_N))


def agreement_figures(parameters):
    result = agreement(parameters)
    band, code, n_div = result.codes
    target = n_div * REFERENCE_HZ
    print(f"# agreement: band {band}, code {code}, N = {n_div}; the fit run timed the ring at "
          f"{result.fit_hz / 1e6:.3f} MHz, so the transistor loop was started in lock at {result.start:.4f} V")
    print(f"# the ring ran {(result.free_hz / target - 1) * 1e6:+.0f} ppm off {target / 1e6:.0f} MHz before the "
          f"step, fdiv {result.step_s * 1e12:.0f} ps late, {result.cycles} reference cycles")
    print("# phase error at each reference edge, ps, transistors then model:")
    for index in range(0, result.cycles, 8):
        print("#   " + " ".join(f"{value * 1e12:7.1f}" for value in result.transistor[index:index + 8]))
        print("#   " + " ".join(f"{value * 1e12:7.1f}" for value in result.model[index:index + 8]))
    print(f"# first peaks at edges {result.peaks[0]} (transistors) and {result.peaks[1]} (model)")
    for name, errors in (("transistors", result.transistor), ("model", result.model)):
        time, height = peak(errors, name)
        print(f"# {name}: first zero crossing {zero_crossing(errors, name):.2f} periods after the step, "
              f"first peak {height * 1e12:.1f} ps at {time:.2f} periods")
    print("# model_error_pct is the worst of: the largest gap through the later first peak over the step "
          f"({result.parts['gap']:.1f} %), the first peak's height ({result.parts['peak_height']:.1f} %) "
          f"against the transistors', the first peak's time ({result.parts['peak_time']:.1f} %) and the first "
          f"zero crossing's time ({result.parts['zero_time']:.1f} %), each time as the larger ratio less one")
    spice.figure("model_error_pct", result.error_pct)
    print(f"# the fit run took {result.cpu_s['fit'] / 60:.2f} and the transistor run "
          f"{result.cpu_s['step'] / 60:.2f} CPU min")


# -----------------------------------------------------------------------------
# main
# -----------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(description="Loop model fitted from the block runs.")
    parser.add_argument("--n", type=int, default=os.environ.get("MODEL_N"),
                        help="one divide ratio, 12 to 16 (default every N, or MODEL_N)")
    parser.add_argument("--write-params", action="store_true",
                        default=os.environ.get("MODEL_WRITE_PARAMS") == "1",
                        help="write model/params/CORNER.json from the block runs")
    parser.add_argument("--params", type=Path,
                        help="take a parameter table instead of running the blocks")
    parser.add_argument("--agreement", action="store_true",
                        help="go on to the transistor loop at N = 15 and the comparison")
    options = parser.parse_args()
    if options.n is not None and int(options.n) not in N_RANGE:
        parser.error(f"N = {options.n} is outside 12 to 16")
    return options


def main():
    options = arguments()
    n_values = [int(options.n)] if options.n is not None else list(N_RANGE)

    if options.params:
        parameters = load_parameters(options.params)
        print(f"# parameters from {options.params}, not from runs made here")
    else:
        command = " ".join(["python3", "scripts/model.py", *sys.argv[1:]])
        if options.write_params and "--write-params" not in command:
            command += " --write-params"
        if options.write_params:
            # a committed table comes from runs made for it
            table = blocks.measure_parameters(command)
        else:
            # the model and agreement benches of a corner share one set of runs
            table, made_in = blocks.shared_parameters(command)
            here = Path(spice.corner()[2]).resolve() == Path(made_in).resolve()
            print(f"# block runs: {'made here' if here else f'read from those made in {made_in}'}, "
                  f"by {table['run']['command']} at {table['run']['date']}")
        parameters = parameters_from_table(table, "block runs")
        if options.write_params:
            path = TABLES / f"{parameters.corner}.json"
            write_parameters(table, path)
            print(f"# parameters written to {path.relative_to(ROOT)}")

    print_parameters(parameters)
    trimmed_figures(parameters, n_values)
    cold_start_figure(parameters, n_values)
    if options.agreement:
        agreement_figures(parameters)
    elif not options.params:
        jitter_figures(parameters)
    spice.figure("cpu_min", spice.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
