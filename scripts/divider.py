# -----------------------------------------------------------------------------
# divider.py    divider count above the ring's top frequency
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alfa_lanes import measure, spice

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

ROOT          = Path(__file__).resolve().parents[1]
SAMPLER_LOAD  = ROOT / "benches" / "sampler_load.sp"

CODES         = [(3, 0), (3, 1), (3, 2), (3, 3), (4, 0)]
MARGIN        = 1.1
SETTLE        = 2
COUNTED       = 4
SPARE         = 1.5
POWER_UP      = 3
RING_VCTRL    = 1.35
STEPS         = 50
RING_STEP     = 12e-12

# The ring takes about 40 ns after enable to settle within 0.1 %, so its top
# is read in the last third of a 72 ns run and must match the third before
# within 1 %.
RING_STOP     = 72e-9

POWER_CLOCK   = 800e6
POWER_PERIODS = 2

# Power-up state of the divider, far from its count: the program counter at 1
# must run down through 0 and 7, and the prescaler starts outside both cycles.
POWER_UP_STATE = {
    "xpre.q1": 0, "xpre.q2b": 0, "xpre.q3": 0,
    "xprog.c0b": 0, "xprog.c1b": 1, "xprog.c2b": 1, "xprog.tc": 0,
    "xswal.t0": 0, "xswal.t1b": 0, "xswal.t2": 0,
}

# N = 16 just after a load, so the power run needs no settling periods
LOADED_STATE = {
    "xpre.q1": 1, "xpre.q2b": 1, "xpre.q3": 0,
    "xprog.c0b": 1, "xprog.c1b": 1, "xprog.c2b": 0, "xprog.tc": 0,
    "xswal.t0": 0, "xswal.t1b": 1, "xswal.t2": 0,
}


# -----------------------------------------------------------------------------
# Netlist pieces
# -----------------------------------------------------------------------------

def driven(name, node, source):
    """Source through two kit inverters onto NODE."""
    return (f"V{name}  {name}_source  0  {source}\n"
            f"X{name}1  {name}_source  0  0  vdd  vdd  {name}_middle  sky130_fd_sc_hd__inv_2\n"
            f"X{name}2  {name}_middle  0  0  vdd  vdd  {node}  sky130_fd_sc_hd__inv_2\n")


def level(bit):
    return "{vdd}" if bit else "0"


def clock_source(frequency, inverted=False):
    """Square wave at FREQUENCY from 0, or its complement, for the buffer's two inputs."""
    period = 1 / frequency
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    return f"pulse({low} {high} 0 100p 100p {period / 2 - 100e-12:.4g} {period:.6g})"


def code_source(bits, starts):
    """PWL that holds each segment's bit from its start time, with 100 ps edges."""
    points = [f"0 {level(bits[0])}"]
    for previous, bit, start in zip(bits, bits[1:], starts[1:]):
        points += [f"{start:.6g} {level(previous)}", f"{start + 100e-12:.6g} {level(bit)}"]
    return "pwl(" + " ".join(points) + ")"


def initial_state(state):
    return ".ic " + " ".join(f"v({node})={level(bit)}" for node, bit in state.items()) + "\n"


def divider(clock, supply):
    return (f"Xpre   {supply}  0  {clock}  mc  pclk  prescaler\n"
            f"Xprog  {supply}  0  pclk  p0  p1  p2  load  fdiv  program_counter\n"
            f"Xswal  {supply}  0  pclk  s0  s1  load  mc  swallow_counter\n"
            f"* PFD input and its wire\n"
            f"Cfdiv  fdiv  0  10f\n")


def clock_path(frequency):
    return (driven("clock", "clock_in", clock_source(frequency))
            + driven("clockb", "clock_inb", clock_source(frequency, inverted=True))
            + "Xbuffer  vdd  0  clock_in  clock_inb  clock  phase_buffer\n"
            + "Xsampler  vdd  0  clock  sampler_load\n")


def transient(stop, step, vectors, name):
    return (".options method=trap klu\n"
            f".tran 5p {stop:.6g} 0 {step:.4g}\n"
            ".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n"
            f"wrdata {name}.txt {' '.join(vectors)}\n.endc\n")


def waveforms(name, vectors):
    _, _, run_dir = spice.corner()
    return spice.read_wrdata(run_dir / f"{name}.txt", vectors)


def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise spice.SimulationError("SIGNOFF_VDD is not set; run the bench through signoff") from None


# -----------------------------------------------------------------------------
# Ring top frequency
# -----------------------------------------------------------------------------

def ring_top_frequency():
    body = "Vdd  vdd  0  {vdd}\n"
    body += f"Vctrl  vctrl  0  {RING_VCTRL}\n"
    body += driven("en_bias", "en_bias", "{vdd}")
    body += driven("en_ring", "en_ring", "pulse(0 {vdd} 1n 100p 100p 1 2)")
    for bit in range(3):
        body += driven(f"band{bit}", f"b{bit}", "{vdd}")

    body += "Xbias  vdd  0  en_bias  ib_pump  ib_amp  ib_v2i  ib_force  vtap_lo  vtap_mid  vtap_hi  bias\n"
    body += "Xv2i   vdd  0  en_bias  vctrl  ib_v2i  vbp  vbn  v2i\n"
    body += "Xring  vdd  0  en_ring  vbp  vbn  b0  b1  b2  " + "  ".join(f"p{k}" for k in range(8)) + "  ring\n"
    for k in range(8):
        body += f"Xbuffer{k}  vdd  0  p{k}  p{(k + 4) % 8}  out{k}  phase_buffer\n"
        body += f"Xsampler{k}  vdd  0  out{k}  sampler_load\n"
        body += f"Xdummy{k}  vdd  0  out{k}  clock_dummy\n"

    # The pump and tune_force are not placed here, so their bias sinks each
    # get the diode pfet that those blocks put on the port.
    for port in ("ib_pump", "ib_amp", "ib_force"):
        body += f"XM{port}  {port}  {port}  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58\n"

    body += transient(RING_STOP, RING_STEP, ["v(out0)"], "ring")
    spice.run("ring", body, includes=[SAMPLER_LOAD])
    wave = waveforms("ring", ["time", "v(out0)"])

    edges = measure.crossings(wave["time"], wave["v(out0)"], supply_volts() / 2)
    window = RING_STOP / 3
    late = edges[edges >= RING_STOP - window]
    early = edges[(edges >= RING_STOP - 2 * window) & (edges < RING_STOP - window)]
    if late.size < 3 or early.size < 3:
        raise spice.SimulationError("ring: too few edges on buffer 0")
    frequency = measure.frequency_hz(late)
    if abs(measure.frequency_hz(early) / frequency - 1) > 0.01:
        raise spice.SimulationError("ring: frequency still moving at the end of the run")
    if RING_STEP > 1 / (STEPS * frequency):
        raise spice.SimulationError(f"ring: {RING_STEP * 1e12:g} ps step is over a fiftieth of the {frequency / 1e6:.0f} MHz period")
    return frequency


# -----------------------------------------------------------------------------
# Count for every N
# -----------------------------------------------------------------------------

def segment_starts(period):
    starts, time = [], 0.0
    for index, (programmed, swallowed) in enumerate(CODES):
        starts.append(time)
        periods = SETTLE + COUNTED + SPARE + (POWER_UP if index == 0 else 0)
        time += periods * (4 * programmed + swallowed) * period
    return starts, time


def count_run(frequency):
    period = 1 / frequency
    starts, stop = segment_starts(period)

    body = "Vdd  vdd  0  {vdd}\n"
    body += clock_path(frequency)
    bits = {
        "p0": [programmed & 1 for programmed, _ in CODES],
        "p1": [programmed >> 1 & 1 for programmed, _ in CODES],
        "p2": [programmed >> 2 & 1 for programmed, _ in CODES],
        "s0": [swallowed & 1 for _, swallowed in CODES],
        "s1": [swallowed >> 1 & 1 for _, swallowed in CODES],
    }
    for name, values in bits.items():
        body += driven(f"code_{name}", name, code_source(values, starts))
    body += divider("clock", "vdd")
    body += initial_state(POWER_UP_STATE)
    body += transient(stop, period / STEPS, ["v(clock)", "v(fdiv)"], "count")
    spice.run("count", body, includes=[SAMPLER_LOAD])

    wave = waveforms("count", ["time", "v(clock)", "v(fdiv)"])
    half = supply_volts() / 2
    clock_edges = measure.crossings(wave["time"], wave["v(clock)"], half)
    fdiv_edges = measure.crossings(wave["time"], wave["v(fdiv)"], half)

    results = []
    for index, (programmed, swallowed) in enumerate(CODES):
        end = starts[index + 1] if index + 1 < len(starts) else stop
        edges = fdiv_edges[(fdiv_edges > starts[index]) & (fdiv_edges <= end)]
        counts = [int(np.count_nonzero((clock_edges >= first) & (clock_edges < last)))
                  for first, last in zip(edges[:-1], edges[1:])][SETTLE:]
        modulus = 4 * programmed + swallowed
        if len(counts) < COUNTED:
            raise spice.SimulationError(f"N = {modulus}: {len(counts)} counted periods, {COUNTED} needed")
        results.append((modulus, counts[-1], sum(count != modulus for count in counts)))
    return results


# -----------------------------------------------------------------------------
# Power at N = 16
# -----------------------------------------------------------------------------

def power_run():
    period = 1 / POWER_CLOCK
    stop = (POWER_PERIODS + 1.5) * 16 * period

    body = "Vdd  vdd  0  {vdd}\n"
    body += "Vdivider  vdd  divider_supply  0\n"
    body += clock_path(POWER_CLOCK)
    for name, bit in (("p0", 0), ("p1", 0), ("p2", 1), ("s0", 0), ("s1", 0)):
        body += driven(f"code_{name}", name, level(bit))
    body += divider("clock", "divider_supply")
    body += initial_state(LOADED_STATE)
    body += transient(stop, period / STEPS, ["v(fdiv)", "i(Vdivider)"], "power")
    spice.run("power", body, includes=[SAMPLER_LOAD])

    wave = waveforms("power", ["time", "v(fdiv)", "i(vdivider)"])
    edges = measure.crossings(wave["time"], wave["v(fdiv)"], supply_volts() / 2)
    if edges.size < POWER_PERIODS + 1:
        raise spice.SimulationError("power: too few fdiv edges at N = 16")
    first, last = edges[0], edges[POWER_PERIODS]
    inside = (wave["time"] >= first) & (wave["time"] <= last)
    charge = np.trapezoid(wave["i(vdivider)"][inside], wave["time"][inside])
    return supply_volts() * charge / (last - first)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    clock = MARGIN * ring_top_frequency()
    spice.figure("clock_mhz", clock / 1e6)

    for _, ratio, miscounts in count_run(clock):
        spice.figure("ratio", ratio)
        spice.figure("miscounts", miscounts)

    spice.figure("divider_power_mw", power_run() * 1e3)
    spice.figure("cpu_min", spice.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"divider: {failure}", file=sys.stderr)
        sys.exit(1)
