#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# loop.py    closed loop on transistors, calibrated at its corner
# -----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alfa_lanes import bench, calibration, measure, spice
from alfa_lanes.lock import lock_report, nearest_phase_errors
from alfa_lanes.power import average_power_mw
from alfa_lanes.spur import reference_spur_dbc

ROOT             = Path(__file__).resolve().parents[1]
CORE             = ROOT / "spice/pll_core.sp"
REFERENCE_PERIOD = 1 / calibration.REFERENCE_HZ
PHASE_ERROR      = 2e-9
RING_RELEASE     = 1e-9
PRE_RUN          = 100e-9
FIRST_EDGE_AFTER = 60e-9
LOOP_TIME        = 1.8e-6
MAX_STEP         = 25e-12
LOCK_CYCLES      = 20
SPUR_CYCLES      = 40
PHASES           = 8


# -----------------------------------------------------------------------------
# bench around the core
# -----------------------------------------------------------------------------

def divider_codes(n_div):
    if not 12 <= n_div <= 16:
        raise ValueError(f"N = {n_div} is outside 12 to 16")
    return (4, 0) if n_div == 16 else (3, n_div - 12)


def core_bench(band, pump, n_div, ring_enable, pump_enable, reference, force=0):
    prog, swal = divider_codes(n_div)
    codes = {"band": (band, 3), "pump": (pump, 3), "prog": (prog, 3), "swal": (swal, 2)}
    lines = [f".include {bench.STANDARD_CELLS}",
             f".include {bench.SAMPLER_LOAD}",
             "Vdd    vdd    0 {vdd}",
             "Vdrive vdrive 0 {vdd}",
             "Vload  vload  0 {vdd}"]

    # codes and enables
    for name, (value, width) in codes.items():
        for index, bit in enumerate(bench.bits(value, width)):
            lines.append(bench.driven(f"{name}{index}", f"{name}{index}", bench.level(bit)))
    lines.append(bench.driven("en_bias", "en_bias", bench.level(1)))
    lines.append(bench.driven("en_ring", "en_ring", ring_enable))
    lines.append(bench.driven("en_pump", "en_pump", pump_enable))
    lines.append(bench.driven("force", "force", bench.level(force)))
    lines.append(bench.driven("sel0", "sel0", bench.level(0)))
    lines.append(bench.driven("sel1", "sel1", bench.level(0)))
    lines.append(bench.driven("ref", "ref", reference))

    # core and lane-sampler loads
    outputs = " ".join(f"out{k}" for k in range(PHASES))
    lines.append("Xcore vdd 0 ref en_bias en_ring en_pump band0 band1 band2 pump0 pump1 pump2"
                 f" force sel0 sel1 prog0 prog1 prog2 swal0 swal1 {outputs} vctrl fdiv pll_core")
    lines += [f"Xload{k} vload 0 out{k} sampler_load" for k in range(PHASES)]
    return "\n".join(lines)


def control(analysis, vectors, wave):
    return "\n".join([".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      analysis, f"wrdata {wave} {' '.join(vectors)}", ".endc"])


# -----------------------------------------------------------------------------
# calibration runs: the core with vctrl held by a source
# -----------------------------------------------------------------------------

def tap_voltages():
    body = core_bench(0, 0, 16, bench.level(0), bench.level(0), bench.level(0))
    body += "\nVtune vctrl 0 dc 0.9\n"
    body += control("op", ["v(xcore.vtap_lo)", "v(xcore.vtap_mid)", "v(xcore.vtap_hi)"], "taps.txt")
    spice.run("taps", body, includes=[CORE])
    header, row, *_ = (Path(spice.corner()[2]) / "taps.txt").read_text().split("\n")
    values = dict(zip(header.split(), (float(word) for word in row.split())))
    try:
        return {side: values[f"v(xcore.vtap_{tap})"]
                for side, tap in (("low", "lo"), ("mid", "mid"), ("high", "hi"))}
    except KeyError as missing:
        raise spice.SimulationError(f"taps.txt: no column {missing.args[0]}") from None


@lru_cache(maxsize=None)
def ring_frequency(band, vctrl):
    name = f"ring_b{band}_{vctrl * 1000:.0f}mv"
    body = core_bench(band, 0, 16, bench.step(0, 1, RING_RELEASE), bench.level(0), bench.level(0))
    body += f"\nVtune vctrl 0 dc {vctrl:.6f}\n"
    body += control(f"tran 5p 20n 0 {MAX_STEP}", ["v(out0)"], f"{name}.txt")
    spice.run(name, body, includes=[CORE])
    wave = spice.read_wrdata(Path(spice.corner()[2]) / f"{name}.txt", ["v(out0)"])
    edges = measure.crossings(wave["time"], wave["v(out0)"], vdd() / 2)
    return measure.frequency_hz(edges[edges > 6e-9])


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def calibrate(n_div, taps):
    search = lambda band: calibration.window_count(ring_frequency(band, taps["mid"]), n_div,
                                                   calibration.SEARCH_CYCLES)
    trim = lambda band: tuple(calibration.window_count(ring_frequency(band, taps[side]), n_div,
                                                       calibration.TRIM_CYCLES)
                              for side in ("low", "high"))
    return calibration.calibrate(search, trim)


def lock_voltage(band, n_div, taps):
    """Tuning voltage of the target frequency, from the three tap runs of the band."""
    voltages = np.array([taps["low"], taps["mid"], taps["high"]])
    frequencies = np.array([ring_frequency(band, volts) for volts in voltages])
    fit = np.polyfit(voltages, frequencies - n_div * calibration.REFERENCE_HZ, 2)
    roots = [root.real for root in np.roots(fit)
             if abs(root.imag) < 1e-9 and voltages[0] - 0.3 <= root.real <= voltages[-1] + 0.3]
    if not roots:
        raise spice.SimulationError("no tuning voltage reaches the target in the chosen band")
    return min(roots, key=lambda root: abs(root - taps["mid"]))


# -----------------------------------------------------------------------------
# loop run
# -----------------------------------------------------------------------------

def loop_run(name, band, pump, n_div, vctrl, stop, pump_enable, reference_delay):
    enable = bench.level(0) if pump_enable is None else bench.step(0, 1, pump_enable)
    body = core_bench(band, pump, n_div, bench.step(0, 1, RING_RELEASE), enable,
                      bench.clock(REFERENCE_PERIOD, reference_delay))
    body += (f"\n.ic v(vctrl)={vctrl:.6f} v(xcore.xfilter.mid)={vctrl:.6f}"
             f" v(xcore.xfilter.zero)={vctrl:.6f}\n")
    body += ".save v(ref) v(fdiv) v(out0) v(vctrl) i(vdd)\n"
    body += control(f"tran 5p {stop:.6g} 0 {MAX_STEP}",
                    ["v(ref)", "v(fdiv)", "v(out0)", "v(vctrl)", "i(vdd)"], f"{name}.txt")
    spice.run(name, body, includes=[CORE])
    return spice.read_wrdata(Path(spice.corner()[2]) / f"{name}.txt", ["v(out0)"])


def start_timing(band, n_div, vctrl):
    """Pump release and reference delay that put the reference 2 ns behind fdiv."""
    delay = REFERENCE_PERIOD / 4
    wave = loop_run("loop_start", band, 0, n_div, vctrl, PRE_RUN, None, delay)
    fdiv = measure.crossings(wave["time"], wave["v(fdiv)"], vdd() / 2)
    reference = measure.crossings(wave["time"], wave["v(ref)"], vdd() / 2)
    fdiv = fdiv[fdiv > FIRST_EDGE_AFTER]
    if fdiv.size == 0 or reference.size == 0:
        raise spice.SimulationError("no divider or reference edge in the start run")
    driver_delay = reference[0] - delay
    target = fdiv[0] + PHASE_ERROR
    return fdiv[0] - REFERENCE_PERIOD / 2, (target - driver_delay) % REFERENCE_PERIOD


def figures(wave, n_div, pump_enable, supply=None):
    level = (supply or vdd()) / 2
    time = wave["time"]
    reference = measure.crossings(time, wave["v(ref)"], level)
    fdiv = measure.crossings(time, wave["v(fdiv)"], level)
    vco = measure.crossings(time, wave["v(out0)"], level)
    report = lock_report(reference, fdiv, vco, n_div, calibration.REFERENCE_HZ, cycles=LOCK_CYCLES)

    # settling: the edge after the last one whose phase error exceeds 50 ps,
    # or None while the error is still outside at the end of the run
    errors = nearest_phase_errors(reference, fdiv)
    late = np.flatnonzero((abs(errors) > 50e-12) & (reference > pump_enable))
    if late.size == 0:
        settle = 0.0
    elif late[-1] + 1 < reference.size:
        settle = reference[late[-1] + 1] - pump_enable
    else:
        settle = None

    # whole reference cycles of oscillator edges, from the first after the window opens
    window = reference[-SPUR_CYCLES - 1:]
    first = np.searchsorted(vco, window[0])
    spur_edges = vco[first:first + SPUR_CYCLES * n_div + 1]
    spur = reference_spur_dbc(spur_edges, n_div)
    vctrl = wave["v(vctrl)"][time >= reference[-LOCK_CYCLES - 1]].mean()
    return report, settle, spur, vctrl, (window[0], window[-1])


def transistor_loop(n_div):
    taps = tap_voltages()
    trimmed = calibrate(n_div, taps)
    vctrl = lock_voltage(trimmed.band, n_div, taps)
    pump_enable, reference_delay = start_timing(trimmed.band, n_div, vctrl)
    wave = loop_run("loop", trimmed.band, trimmed.pump_code, n_div, vctrl, LOOP_TIME,
                    pump_enable, reference_delay)
    report, settle, spur, vctrl_lock, window = figures(wave, n_div, pump_enable)
    power = average_power_mw(wave["time"], wave["i(vdd)"], vdd(), *window)

    spice.figure("locked", int(report.locked))
    spice.figure("spur_dbc", spur)
    spice.figure("power_mw", power)
    settled(settle)
    spice.figure("vctrl_lock_v", vctrl_lock)
    spice.figure("phase_offset_ps", report.static_phase_offset_s * 1e12)
    spice.figure("frequency_error_ppm", report.frequency_error * 1e6)
    spice.figure("band", trimmed.band)
    spice.figure("pump_code", trimmed.pump_code)
    spice.figure("vctrl_start_v", vctrl)
    spice.figure("cpu_min", spice.cpu_seconds() / 60)


# -----------------------------------------------------------------------------
# behavioural fallback
# -----------------------------------------------------------------------------

def behavioural_loop(n_div, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches/loop_behavioural.sp").read_text()
    deck = deck.replace(".param ndiv   = 16", f".param ndiv   = {n_div}")
    (workdir / "loop_behavioural.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop_behavioural.sp"], cwd=workdir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (workdir / "loop_behavioural.log").write_text(result.stdout)
    spice.check_log(result.stdout, result.returncode, workdir / "loop_behavioural.sp")
    wave = spice.read_wrdata(workdir / "loop_behavioural.txt", ["v(out0)", "v(fdiv)"])
    report, settle, spur, vctrl_lock, _ = figures(wave, n_div, 0.0, supply=1.8)
    spice.figure("locked", int(report.locked))
    spice.figure("spur_dbc", spur)
    settled(settle)
    spice.figure("vctrl_lock_v", vctrl_lock)


def settled(settle):
    if settle is None:
        print("# phase error still above 50 ps at the end of the run", flush=True)
    else:
        spice.figure("settle_us", settle * 1e6)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build/loop_behavioural")
    arguments = parser.parse_args()
    n_div = int(os.environ.get("PLL_N", "16"))
    if arguments.behavioural:
        behavioural_loop(n_div, arguments.workdir)
    else:
        transistor_loop(n_div)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, calibration.CalibrationError, calibration.TrimError, ValueError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)
