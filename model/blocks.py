# -----------------------------------------------------------------------------
# blocks.py    block runs that give the model its parameters
# -----------------------------------------------------------------------------

import datetime
import fcntl
import hashlib
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from alfa_lanes import measure, spice
from alfa_lanes.calibration import BANDS, CODES, REFERENCE_HZ, UNIT_OFFSET
from alfa_lanes.lock import nearest_phase_errors
from alfa_lanes.ring_bench import SAMPLER_LOAD, band_sweep, frequency_steps, oscillator
from model.filter_fit import fit_filter
from model.params import WINDOW
from model.waves import (cycle_charge, divider_delay, hold_frequencies, reset_pulse, settling_time,
                         start_time, step_times, tuning_lag)

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

# Each run holds vctrl from the operating point and steps the band code down
# from band 7, because the V-to-I takes tens of ns to follow a vctrl step while
# the ring follows a band change within 1 ns, which is up to 1.6 periods of
# the drawn ring's top band at ff, so each band dwells 5.2 periods of its
# floor and its last two are read. The ring's header gates need
# about 35 cycles to recover from its enable, so band 7 is read after
# START_PERIODS. Periods are counted at lower bounds of the frequencies. The
# first run, at the top of the window, takes its floors from the rows on the
# highest band at the high tap (816 MHz) and on the band step (1.15), and a
# ceiling for its step. The runs below go side by side and take both from
# the top run, their floors opened by SPAN_PER_VOLT of the voltage between
# them. The band spans measured over the window are 1.49 to 1.68, inside the
# 1.9 that SPAN_PER_VOLT gives across it, and a run that falls below its
# floors fails.
BAND_ORDER      = (7, 6, 5, 4, 3, 2, 1, 0)
RING_ENABLE     = 0.5e-9
START_PERIODS   = 40
DWELL_PERIODS   = 5.2
READ_PERIODS    = 2
SETTLED_PERIODS = 0.01
TOP_FLOOR_HZ    = 816e6
FLOOR_STEP      = 1.15
CEILING_HZ      = 1.6e9
SPAN_PER_VOLT   = 1.0

TAP_ORDER       = (("mid", 1, 0), ("low", 0, 0), ("high", 0, 1), ("mid", 1, 0))
TAP_DWELL       = 0.5e-6
TAP_STEP        = 2e-9

# The ring runs in one band, because the lag follows vctrl alone (7.21, 7.23 and
# 7.24 ns in bands 5, 2 and 7 at 0.955 V, tt). A step of a fiftieth of the
# period reads the lag 4 % long, a hundredth within 0.6 % of a two-hundredth.
TUNING_BAND     = 4
TUNING_STEP_V   = 10e-3
TUNING_BEFORE   = (20e-9, 40e-9)
TUNING_AFTER    = (70e-9, 100e-9)
TUNING_MAX_STEP = 12.5e-12
TUNING_SETTLED  = 0.03
# A run whose lag has not settled within TUNING_AFTER is made once more with
# the window twice as far after the step and twice as long. The slow path at
# ss, -40 C and the lowest vctrl (lag near 18 ns) needs it.
TUNING_LONGER   = 2

PUMP_POINTS     = np.round(np.arange(WINDOW[0], WINDOW[1] + 1e-9, 0.15), 3)
# The fit stops at half the reference rate. The pump's output shows a
# resonance near 45 MHz that no R1-C1-C2 filter follows.
FILTER_SPAN     = ("10k", "25Meg")
FILTER_POINTS   = 10

# The reference reaches the PFD through two kit inverters and fdiv comes from
# the divider, as in the core, because the two inputs' edges set the PFD's
# skew: 8 to 12 ps of up pulse beyond the phase error in the agreement's
# transistor loop at tt, where equal drivers read under 1 ps.
PULSE_CODE      = 3
PULSE_ERRORS    = (1.0e-9, -0.3e-9)
PULSE_CYCLES    = 7
PULSE_SETTLE    = 20e-9
PULSE_STEP      = 10e-12

DIVIDER_CLOCK   = 800e6
DIVIDER_CODES   = (3, 3)
DIVIDER_PERIODS = 3
DIVIDER_STEP    = 25e-12

# ngspice runs at once in one bench, one thread each.
PARALLEL_RUNS   = 6


class SideBySide:
    """Block runs side by side, up to PARALLEL_RUNS, each ngspice on one thread.

    The run in the calling thread goes at once, beside the submitted ones.
    Only the order in time changes: every deck is the same.
    """

    def __init__(self):
        self.pool = ThreadPoolExecutor(max_workers=PARALLEL_RUNS)

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        self.pool.shutdown(wait=True)

    def call(self, function, *args):
        """FUNCTION(*ARGS) in this thread, the run that the others wait on."""
        return function(*args)

    def submit(self, function, *args):
        """FUNCTION(*ARGS) beside the others, a future."""
        return self.pool.submit(function, *args)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise spice.SimulationError("SIGNOFF_VDD is not set; run the bench through signoff") from None


def driven(name, node, source):
    """NODE from SOURCE through two kit inverters."""
    return (f"V{name}  {name}_src  0  {source}\n"
            f"X{name}a  {name}_src  0 0 vdd vdd  {name}_mid  sky130_fd_sc_hd__inv_2\n"
            f"X{name}b  {name}_mid  0 0 vdd vdd  {node}  sky130_fd_sc_hd__inv_2\n")


def level(bit):
    return "{vdd}" if bit else "0"


def control(analysis, vectors, name, options=".options method=trap klu"):
    return (f"{options}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            f"{analysis}\nwrdata {name}.txt {' '.join(vectors)}\n.endc\n")


def run(name, body, vectors, includes=()):
    spice.run(name, body, includes=includes)
    return spice.read_wrdata(spice.corner()[2] / f"{name}.txt", vectors)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value if isinstance(value, str) else f'{value:.6g}'}"
                             for time, value in points) + ")"


# -----------------------------------------------------------------------------
# Taps and their settling through tune_force into the filter
# -----------------------------------------------------------------------------

def tap_run():
    """Tap voltages, and the worst 1 % settling of vctrl over three tap steps."""
    sel0 = [(0, level(TAP_ORDER[0][1]))]
    sel1 = [(0, level(TAP_ORDER[0][2]))]
    for index, (_, bit0, bit1) in enumerate(TAP_ORDER[1:], start=1):
        at = index * TAP_DWELL
        sel0 += [(at, sel0[-1][1]), (at + 100e-12, level(bit0))]
        sel1 += [(at, sel1[-1][1]), (at + 100e-12, level(bit1))]
    stop = len(TAP_ORDER) * TAP_DWELL

    body = "Vdd  vdd  0  {vdd}\n"
    body += driven("en_bias", "en_bias", level(1))
    body += driven("force", "force", level(1))
    body += driven("sel0", "sel0", pwl(sel0))
    body += driven("sel1", "sel1", pwl(sel1))
    body += driven("en_pump", "en_pump", level(0))
    for name in ("code", "up", "dn"):
        body += driven(name, name, level(0))
    for name in ("upb", "dnb"):
        body += driven(name, name, level(1))
    body += """
Xbias    vdd 0 en_bias ib_pump ib_amp ib_v2i ib_force vtap_lo vtap_mid vtap_hi  bias
Xforce   vdd 0 force sel0 sel1 ib_force vtap_lo vtap_mid vtap_hi vctrl  tune_force
Xpump    vdd 0 en_pump ib_pump ib_amp up upb dn dnb code code code vctrl  charge_pump
Xfilter  vctrl 0  loop_filter
Xv2i     vdd 0 en_bias vctrl ib_v2i vbp vbn  v2i
"""
    vectors = ["v(vctrl)", "v(vtap_lo)", "v(vtap_mid)", "v(vtap_hi)"]
    wave = run("taps", body + control(f"tran 1n {stop:.6g} 0 {TAP_STEP:.3g}", vectors, "taps"), vectors)

    time, vctrl = wave["time"], wave["v(vctrl)"]
    names = {"low": "v(vtap_lo)", "mid": "v(vtap_mid)", "high": "v(vtap_hi)"}
    taps = {side: float(wave[name][-1]) for side, name in names.items()}

    settle = []
    for index in range(1, len(TAP_ORDER)):
        start, end = index * TAP_DWELL, (index + 1) * TAP_DWELL
        settle.append(settling_time(time, vctrl, start, end, taps[TAP_ORDER[index][0]]))
    return taps, max(settle)


# -----------------------------------------------------------------------------
# Ring bands
# -----------------------------------------------------------------------------

def band_points(taps):
    points = sorted({WINDOW[0], taps["low"], taps["mid"], taps["high"], WINDOW[1]})
    return [point for point in points if WINDOW[0] <= point <= WINDOW[1]]


def vctrl_run(index, vctrl, floors, ceiling):
    """Every band's frequency at one held vctrl, and the ring's start time."""
    vdd = supply()
    settled = RING_ENABLE + START_PERIODS / floors[BAND_ORDER[0]]
    starts, time = [0.0], settled + DWELL_PERIODS / floors[BAND_ORDER[0]]
    for band in BAND_ORDER[1:]:
        starts.append(time)
        time += DWELL_PERIODS / floors[band]
    windows = [(settled, starts[1]), *zip(starts[1:], [*starts[2:], time])]

    name = f"bands{index}"
    vectors = ["v(out0)", "v(en)"]
    body = band_sweep(f"{vctrl:.6g}", BAND_ORDER, starts, vdd, RING_ENABLE)
    analysis = f"tran 5p {time:.6g} 0 {1 / (frequency_steps() * ceiling):.3g}"
    wave = run(name, body + control(analysis, vectors, name), vectors, includes=(SAMPLER_LOAD,))

    edges = measure.crossings(wave["time"], wave["v(out0)"], vdd / 2)
    enable = measure.crossings(wave["time"], wave["v(en)"], vdd / 2)[0]
    try:
        read = hold_frequencies(edges, *zip(*windows), periods=READ_PERIODS)
        start = start_time(edges, enable, windows[0][1], read[0], SETTLED_PERIODS)
    except ValueError as failure:
        raise spice.SimulationError(f"bands at {vctrl:.3f} V: {failure}") from None
    frequencies = np.empty(BANDS)
    frequencies[list(BAND_ORDER)] = read
    if frequencies.max() > ceiling:
        raise spice.SimulationError(f"bands at {vctrl:.3f} V: {frequencies.max() / 1e6:.0f} MHz lies above "
                                    f"the {ceiling / 1e6:.0f} MHz that set the step")
    if np.any(frequencies < floors):
        raise spice.SimulationError(f"bands at {vctrl:.3f} V: a band runs below the floor that sized its dwell")
    return frequencies, start


def bands(taps, pool):
    """Every band's curve, from runs at each point of the window.

    The run at the top of the window goes first; the runs below it go side
    by side in POOL, each with floors from the top run opened by
    SPAN_PER_VOLT of the voltage between them, and its ceiling.
    """
    points = band_points(taps)
    top = len(points) - 1
    curves = np.empty((BANDS, len(points)))
    floors = TOP_FLOOR_HZ / FLOOR_STEP ** np.arange(BANDS - 1, -1, -1)
    curves[:, top], start = pool.call(vctrl_run, top, points[top], floors, CEILING_HZ)
    below = {index: pool.submit(vctrl_run, index, points[index],
                                curves[:, top] / (1 + SPAN_PER_VOLT * (points[top] - points[index])),
                                curves[:, top].max())
             for index in range(top)}
    starts = [start]
    for index, job in below.items():
        curves[:, index], start = job.result()
        starts.append(start)
    return points, curves, max(starts)


# -----------------------------------------------------------------------------
# Tuning path: the ring's frequency after a small vctrl step
# -----------------------------------------------------------------------------

def tuning_run(index, vctrl, longer=1):
    """Lag of the ring's frequency behind a vctrl step at VCTRL, and its 50 % and 90 % times.

    The step goes through the V-to-I and the ring's gate lines, whose
    capacitance holds it back for several nanoseconds. The window after the
    step starts and ends LONGER times as far after it as TUNING_AFTER says.
    """
    step_at = TUNING_BEFORE[1]
    after = tuple(step_at + longer * (edge - step_at) for edge in TUNING_AFTER)
    stop = after[1]
    source = pwl([(0, vctrl), (step_at, vctrl), (step_at + 100e-12, vctrl + TUNING_STEP_V)])
    body = oscillator(source, TUNING_BAND, "{vdd}", f"pulse(0 {{vdd}} {RING_ENABLE:.3g} 100p 100p 1 2)")
    name = f"tuning{index}" + ("" if longer == 1 else "_longer")
    vectors = ["v(out0)"]
    analysis = f"tran 5p {stop:.6g} 0 {TUNING_MAX_STEP:.3g}"
    wave = run(name, body + control(analysis, vectors, name), vectors, includes=(SAMPLER_LOAD,))

    edges = measure.crossings(wave["time"], wave["v(out0)"], supply() / 2)
    late = ((after[0] + after[1]) / 2, after[1])
    try:
        lag, f_before, f_after = tuning_lag(edges, step_at, TUNING_BEFORE, after)
        settled = tuning_lag(edges, step_at, TUNING_BEFORE, late)[0]
        half, most = step_times(edges, step_at, f_before, f_after)
    except ValueError as failure:
        raise spice.SimulationError(f"tuning step at {vctrl:.3f} V: {failure}") from None
    if not f_before < f_after:
        raise spice.SimulationError(f"tuning step at {vctrl:.3f} V: the ring slows as vctrl rises")
    if abs(settled / lag - 1) > TUNING_SETTLED:
        if longer == 1:
            print(f"# tuning step at {vctrl:.3f} V: the lag reads {lag * 1e9:.2f} ns over the window and "
                  f"{settled * 1e9:.2f} ns over its second half; run again with a window {TUNING_LONGER} times "
                  "as late")
            return tuning_run(index, vctrl, TUNING_LONGER)
        raise spice.SimulationError(f"tuning step at {vctrl:.3f} V: the lag reads {lag * 1e9:.2f} ns over the "
                                    f"window and {settled * 1e9:.2f} ns over its second half, so the ring "
                                    "has not settled")
    return lag, half, most


# -----------------------------------------------------------------------------
# Pump currents, driven as in pump_match
# -----------------------------------------------------------------------------

def pump_run(vdd):
    body = "Vdd  vdd  0  {vdd}\n"
    for name in ("en", "c0", "c1", "c2", "up", "upb", "dn", "dnb"):
        body += driven(name, name, level(name in ("en", "upb", "dnb")))
    body += f"Vctrl  vctrl  0  {PUMP_POINTS[0]}\n"
    body += """
Xbias  vdd 0 en ib_pump ib_amp ib_v2i ib_force vtap_lo vtap_mid vtap_hi  bias
Xpump  vdd 0 en ib_pump ib_amp up upb dn dnb c0 c1 c2 vctrl  charge_pump
XMV2I  ib_v2i   ib_v2i   vdd vdd  sky130_fd_pr__pfet_01v8  w=4 l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF    ib_force ib_force vdd vdd  sky130_fd_pr__pfet_01v8  w=2 l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
"""
    lines = [".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    sweep = f"dc vctrl {PUMP_POINTS[0]} {PUMP_POINTS[-1]} {PUMP_POINTS[1] - PUMP_POINTS[0]:.4g}"
    for code in range(CODES):
        for bit in range(3):
            lines.append(f"alter vc{bit} dc={vdd if code >> bit & 1 else 0}")
        for side, (up, down) in (("up", (1, 0)), ("down", (0, 1))):
            lines += [f"alter vup dc={vdd * up}", f"alter vupb dc={vdd * (1 - up)}",
                      f"alter vdn dc={vdd * down}", f"alter vdnb dc={vdd * (1 - down)}",
                      sweep, f"wrdata pump_{side}{code}.txt i(vctrl)", "destroy all"]
    lines.append(".endc")
    spice.run("pump", body + "\n".join(lines) + "\n")

    run_dir = spice.corner()[2]
    currents = {"up": [], "down": []}
    for code in range(CODES):
        for side, sign in (("up", 1), ("down", -1)):
            wave = spice.read_wrdata(run_dir / f"pump_{side}{code}.txt", ["i(vctrl)"])
            values = sign * wave["i(vctrl)"]
            if values.size != PUMP_POINTS.size or np.any(values <= 0):
                raise spice.SimulationError(f"pump code {code} {side}: currents {values}")
            currents[side].append(values)
    return np.array(currents["up"]), np.array(currents["down"])


# -----------------------------------------------------------------------------
# Filter from a small AC run with its neighbours on vctrl
# -----------------------------------------------------------------------------

def filter_run(vctrl):
    body = "Vdd  vdd  0  {vdd}\n"
    for name in ("en_bias", "en_pump"):
        body += driven(name, name, level(1))
    for name in ("force", "sel0", "sel1", "up", "dn", "code"):
        body += driven(name, name, level(0))
    for name in ("upb", "dnb"):
        body += driven(name, name, level(1))
    body += f"Vctrl  vctrl  0  dc {vctrl:.4f} ac 1\n"
    body += """
Xbias    vdd 0 en_bias ib_pump ib_amp ib_v2i ib_force vtap_lo vtap_mid vtap_hi  bias
Xforce   vdd 0 force sel0 sel1 ib_force vtap_lo vtap_mid vtap_hi vctrl  tune_force
Xpump    vdd 0 en_pump ib_pump ib_amp up upb dn dnb code code code vctrl  charge_pump
Xv2i     vdd 0 en_bias vctrl ib_v2i vbp vbn  v2i
Xfilter  vctrl 0  loop_filter
"""
    analysis = (f"ac dec {FILTER_POINTS} {FILTER_SPAN[0]} {FILTER_SPAN[1]}\n"
                "let admittance_re = -real(i(vctrl))\nlet admittance_im = -imag(i(vctrl))")
    vectors = ["admittance_re", "admittance_im"]
    wave = run("filter", body + control(analysis, vectors, "filter", options=""), vectors)
    return fit_filter(wave["frequency"], wave["admittance_re"] + 1j * wave["admittance_im"])


# -----------------------------------------------------------------------------
# PFD and pump against the phase error, driven as in the core
# -----------------------------------------------------------------------------

def pump_pulse_run(vctrl, code=PULSE_CODE, name="pulse"):
    """The pump's charge in each reference cycle against the phase error, and the reset pulse.

    The divider, clocked at N = 15 through a phase buffer, drives fdiv; the
    reference is placed PULSE_ERRORS[0] ahead of an fdiv edge and then runs
    PULSE_ERRORS[1] a cycle slow, so the error (fdiv minus reference) falls
    across zero. The PFD is enabled half a period before the first
    reference edge, so no fdiv edge before it is left pending.

    vctrl is held by a source, which reads the pump's current. On the filter
    the pump's own output capacitance would hand part of each pulse's charge
    on to the next cycle as vctrl relaxes.
    """
    programmed, swallowed = DIVIDER_CODES
    modulus = 4 * programmed + swallowed
    period = 1 / REFERENCE_HZ
    cycle = 1 / (modulus * REFERENCE_HZ)
    clock = f"pulse(0 {{vdd}} 0 100p 100p {cycle / 2 - 100e-12:.6g} {cycle:.6g})"
    clockb = f"pulse({{vdd}} 0 0 100p 100p {cycle / 2 - 100e-12:.6g} {cycle:.6g})"
    body = "Vdd  vdd  0  {vdd}\n"
    body += driven("clock", "clock_in", clock)
    body += driven("clockb", "clock_inb", clockb)
    body += driven("ref", "ref", "pulse(0 {vdd} 1 100p 100p 1 2)")
    body += driven("en", "en", level(1))
    body += driven("en_pump", "en_pump", "pulse(0 {vdd} 1 100p 100p 1 2)")
    for bit in range(3):
        body += driven(f"p{bit}", f"p{bit}", level(programmed >> bit & 1))
        body += driven(f"c{bit}", f"c{bit}", level(code >> bit & 1))
    for bit in range(2):
        body += driven(f"s{bit}", f"s{bit}", level(swallowed >> bit & 1))
    body += f"""
Xbuffer  vdd 0 clock_in clock_inb clock  phase_buffer
Xsampler vdd 0 clock  sampler_load
Xpre     vdd 0 clock mc pclk  prescaler
Xprog    vdd 0 pclk p0 p1 p2 load fdiv  program_counter
Xswal    vdd 0 pclk s0 s1 load mc  swallow_counter
Xbias    vdd 0 en ib_pump ib_amp ib_v2i ib_force vtap_lo vtap_mid vtap_hi  bias
Xpfd     vdd 0 en_pump ref fdiv up upb dn dnb  pfd
Xpump    vdd 0 en_pump ib_pump ib_amp up upb dn dnb c0 c1 c2 vctrl  charge_pump
Vctrl    vctrl 0  {vctrl:.4f}
XMV2I    ib_v2i   ib_v2i   vdd vdd  sky130_fd_pr__pfet_01v8  w=4 l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF      ib_force ib_force vdd vdd  sky130_fd_pr__pfet_01v8  w=2 l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
"""
    half = supply() / 2
    late, slip = PULSE_ERRORS
    lines = [".options method=trap klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"stop when time > {PULSE_SETTLE:.6g}",
             f"tran 1p {PULSE_SETTLE + (PULSE_CYCLES + 3) * period:.6g} 0 {PULSE_STEP:.3g}",
             "delete all", f"stop when v(fdiv) < {half:.6g}", "resume",
             "delete all", f"stop when v(fdiv) > {half:.6g}", "resume", "delete all",
             "let n = length(time)",
             "let fd = v(fdiv)",
             f"let tc = time[n-2] + ({half:.6g} - fd[n-2]) * (time[n-1] - time[n-2]) / (fd[n-1] - fd[n-2])",
             f"let tref = tc + {period - late:.9g}",
             f"let ten = tc + {period / 2:.9g}",
             f"let tend = tref + {(PULSE_CYCLES - 0.4) * (period - slip):.9g}",
             f"alter @vref[pulse] = [ 0 {supply():.6g} $&tref 100p 100p {(period - slip) / 2 - 100e-12:.9g}"
             f" {period - slip:.9g} ]",
             f"alter @ven_pump[pulse] = [ 0 {supply():.6g} $&ten 100p 100p 1 2 ]",
             "stop when time > $&tend", "resume",
             f"wrdata {name}.txt v(ref) v(fdiv) v(up) v(dn) i(vctrl)", ".endc"]
    spice.run(name, body + "\n".join(lines) + "\n", includes=(SAMPLER_LOAD,))

    wave = spice.read_wrdata(spice.corner()[2] / f"{name}.txt", ["v(ref)", "v(fdiv)", "v(up)", "v(dn)", "i(vctrl)"])
    time = wave["time"]
    reference = measure.crossings(time, wave["v(ref)"], half)
    errors = nearest_phase_errors(reference, measure.crossings(time, wave["v(fdiv)"], half))
    if reference.size != PULSE_CYCLES:
        raise spice.SimulationError(f"{name}: {reference.size} reference edges, {PULSE_CYCLES} expected")
    charges = [cycle_charge(time, wave["i(vctrl)"], edge - period / 2, edge + period / 2) for edge in reference]

    # reset pulse in the cycle nearest equal phase
    edge = reference[np.argmin(np.abs(errors))]
    inside = (time > edge - period / 2) & (time < edge + period / 2)
    reset = reset_pulse(time[inside], wave["v(up)"][inside], wave["v(dn)"][inside], half)
    return [float(error) for error in errors], charges, reset


# -----------------------------------------------------------------------------
# Divider delay from its clock edge to fdiv
# -----------------------------------------------------------------------------

def divider_run():
    programmed, swallowed = DIVIDER_CODES
    modulus = 4 * programmed + swallowed
    period = 1 / DIVIDER_CLOCK
    clock = f"pulse(0 {{vdd}} 0 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})"
    clockb = f"pulse({{vdd}} 0 0 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})"
    body = "Vdd  vdd  0  {vdd}\n"
    body += driven("clock", "clock_in", clock)
    body += driven("clockb", "clock_inb", clockb)
    for bit in range(3):
        body += driven(f"p{bit}", f"p{bit}", level(programmed >> bit & 1))
    for bit in range(2):
        body += driven(f"s{bit}", f"s{bit}", level(swallowed >> bit & 1))
    body += """
Xbuffer   vdd 0 clock_in clock_inb clock  phase_buffer
Xsampler  vdd 0 clock  sampler_load
Xpre      vdd 0 clock mc pclk  prescaler
Xprog     vdd 0 pclk p0 p1 p2 load fdiv  program_counter
Xswal     vdd 0 pclk s0 s1 load mc  swallow_counter
Cwfdiv    fdiv 0  10f
"""
    vectors = ["v(clock)", "v(fdiv)"]
    stop = (DIVIDER_PERIODS + 1) * modulus * period
    wave = run("divider", body + control(f"tran 5p {stop:.6g} 0 {DIVIDER_STEP:.3g}", vectors, "divider"),
               vectors, includes=(SAMPLER_LOAD,))

    half = supply() / 2
    clocks = measure.crossings(wave["time"], wave["v(clock)"], half)
    fdiv = measure.crossings(wave["time"], wave["v(fdiv)"], half, minimum=0)
    return divider_delay(clocks, fdiv, modulus)


# -----------------------------------------------------------------------------
# Whole table
# -----------------------------------------------------------------------------

def measure_parameters(command):
    """Every block run at the signoff corner, as a parameter table; COMMAND names the run.

    Runs that need no result of another go side by side, each ngspice on
    one thread.
    """
    vdd = supply()
    with SideBySide() as pool:
        pump = pool.submit(pump_run, vdd)
        divider = pool.submit(divider_run)
        taps, tap_settle = pool.call(tap_run)
        loop_filter = pool.submit(filter_run, taps["mid"])
        pulse = pool.submit(pump_pulse_run, taps["mid"])
        tuning = [pool.submit(tuning_run, index, point) for index, point in enumerate(band_points(taps))]
        points, curves, ring_start = bands(taps, pool)
        up, down = pump.result()
        r1, c1, c2 = loop_filter.result()
        errors, charges, reset = pulse.result()
        divider_delay_s = divider.result()
        lags, halves, most = zip(*(job.result() for job in tuning))
    units = (up + down) / 2 / (np.arange(CODES) + UNIT_OFFSET)[:, None]
    return {
        "corner":          os.environ.get("SIGNOFF_CORNER", "unknown"),
        "generator":       "scripts/model.py --write-params",
        "run":             {"command": command,
                            "date": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
                            "signoff": {key: os.environ.get(f"SIGNOFF_{key.upper()}")
                                        for key in ("corner", "process", "vdd", "temp")}},
        "vdd":             vdd,
        "taps":            taps,
        "tap_settle_s":    tap_settle,
        "bands":           [{"band": band, "vctrl": list(points), "frequency_hz": list(map(float, curves[band]))}
                            for band in range(BANDS)],
        "pump":            {"vctrl": PUMP_POINTS.tolist(), "up_a": up.tolist(), "down_a": down.tolist()},
        "iu_a":            float(np.mean(units)),
        "filter":          {"r1_ohm": r1, "c1_f": c1, "c2_f": c2},
        "pfd_reset_s":     reset,
        "pump_pulse":      {"vctrl": taps["mid"], "code": PULSE_CODE, "error_s": errors, "charge_c": charges},
        "ring_start_s":    ring_start,
        "divider_delay_s": divider_delay_s,
        "tuning":          {"vctrl": list(points), "lag_s": list(lags), "t50_s": list(halves),
                            "t90_s": list(most)},
    }


# -----------------------------------------------------------------------------
# Block runs shared by the benches of one corner
# -----------------------------------------------------------------------------

# The model and agreement benches run the same block decks at a corner, so
# the first to start makes the runs and writes their table under a key of
# everything the decks are made from; the other reads it. A deck that only
# repeated them would give the same numbers at the cost of a second set.
ROOT        = Path(__file__).resolve().parents[1]
SHARED_RUNS = ROOT / "build" / "block-runs"
SOURCES     = ("alfa_lanes/*.py", "model/*.py", "spice/*.sp", "benches/*.sp")
RUN_PATHS   = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")


def inputs_key():
    """A digest of the header, the cells (comments aside), the sources and the corner's settings."""
    header, netlist, _ = spice.corner()
    digest = hashlib.sha256()
    digest.update(header.read_bytes())
    for line in netlist.read_text().splitlines():
        if not line.lstrip().startswith("*"):
            digest.update(line.encode() + b"\n")
    for pattern in SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    for name in sorted(os.environ):
        if name.startswith("SIGNOFF_") and name not in RUN_PATHS:
            digest.update(f"{name}={os.environ[name]}\n".encode())
    return digest.hexdigest()[:20]


def shared_parameters(command):
    """The block runs' table for this corner, made here or read from the bench that made it.

    Returns the table and the run folder whose decks and logs gave it.
    """
    folder = SHARED_RUNS / inputs_key()
    folder.mkdir(parents=True, exist_ok=True)
    table_path = folder / "table.json"
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not table_path.is_file():
            made = {"run_dir": str(spice.corner()[2]), "table": measure_parameters(command)}
            table_path.write_text(json.dumps(made, indent=1) + "\n")
        shared = json.loads(table_path.read_text())
    return shared["table"], shared["run_dir"]
