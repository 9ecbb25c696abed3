# -----------------------------------------------------------------------------
# pump_wake.py    pump wake time and net charge per cycle
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alfa_lanes import measure, pump, spice

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

PERIOD       = 20e-9
FIRST_EDGE   = 5e-9
PHASE_ERROR  = 1e-9
CODES        = (0, 7)
WAKE_CASES   = ((0, 1), (7, -1))
WAKE_VCTRL   = 0.9
NET_VCTRL    = (0.45, 0.9, 1.35)
WAKE_CYCLES  = 9
ENABLE_CYCLE = 2
ENABLE_LEAD  = 8e-9
NET_CYCLES   = 3
WAKE_SKIP    = 2
NET_SKIP     = 0
TOLERANCE    = 0.1
SPREAD       = 0.02
WAKE_STEP    = "20p"
NET_STEP     = "50p"

# The net charge is a few hundredths of a femtocoulomb and moves by up to
# 0.06 fC at a flat 20 ps step. A grid of breakpoints every 5 ps from 0.2 ns
# before to 1.5 ns after each reference edge reads it within 0.003 fC of a
# flat 2 ps run, with under half the time points of a flat 5 ps run.
GRID_STEP    = 5e-12
GRID_BEFORE  = 0.2e-9
GRID_AFTER   = 1.5e-9


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def driven(name, node, source):
    """Source through two kit inverters onto NODE."""
    return (f"V{name}  {name}_source  0  {source}\n"
            f"X{name}1  {name}_source  0  0  vdd  vdd  {name}_middle  sky130_fd_sc_hd__inv_2\n"
            f"X{name}2  {name}_middle  0  0  vdd  vdd  {node}  sky130_fd_sc_hd__inv_2\n")


def clock(delay):
    return f"pulse(0 {{vdd}} {delay} 100p 100p {PERIOD / 2 - 100e-12:.6g} {PERIOD:.6g})"


def time_grid(cycles):
    """Breakpoints every GRID_STEP around each reference edge, on a node of their own."""
    points = []
    for cycle in range(cycles + 1):
        edge = FIRST_EDGE + cycle * PERIOD
        points += [edge + index * GRID_STEP
                   for index in range(-round(GRID_BEFORE / GRID_STEP), round(GRID_AFTER / GRID_STEP))]
    corners = " ".join(f"{time:.6g} {index % 2}" for index, time in enumerate(points))
    return f"Vgrid  grid  0  pwl(0 0 {corners})\n"


def netlist(vctrl):
    """PFD, pump and filter at VCTRL, with the code, phase and enable as parameters."""
    body = ".param bit0 = 0  bit1 = 0  bit2 = 0\n"
    body += f".param phase = 0  enable_at = {FIRST_EDGE + ENABLE_CYCLE * PERIOD - ENABLE_LEAD:.6g}  enable_start = 0\n"
    body += "Vdd  vdd  0  {vdd}\n"

    # bias and its unused outputs
    body += driven("en_bias", "en_bias", "{vdd}")
    body += "Xbias  vdd  0  en_bias  ib_pump  ib_amp  ib_v2i  ib_force  vtap_lo  vtap_mid  vtap_hi  bias\n"
    body += "XMv2i    ib_v2i    ib_v2i    vdd  vdd  sky130_fd_pr__pfet_01v8  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58\n"
    body += "XMforce  ib_force  ib_force  vdd  vdd  sky130_fd_pr__pfet_01v8  w=2  l=1  ad=0.58  as=0.58  pd=4.58  ps=4.58\n"

    # clocks, enable and code
    body += driven("ref", "ref", clock(f"{FIRST_EDGE:.6g}"))
    body += driven("fdiv", "fdiv", clock(f"{{{FIRST_EDGE:.6g} + phase}}"))
    body += driven("en_pump", "en_pump",
                   "pwl(0 {enable_start*vdd} {enable_at} {enable_start*vdd} {enable_at + 100p} {vdd})")
    for bit in range(3):
        body += driven(f"code{bit}", f"c{bit}", f"{{bit{bit}*vdd}}")

    # PFD, pump and filter, with the pump current read between pump and filter
    body += "Xpfd     vdd  0  en_pump  ref  fdiv  up  upb  dn  dnb  pfd\n"
    body += "Xpump    vdd  0  en_pump  ib_pump  ib_amp  up  upb  dn  dnb  c0  c1  c2  pump_out  charge_pump\n"
    body += "Vmeter   pump_out  vctrl  0\n"
    body += "Xfilter  vctrl  0  loop_filter\n"
    body += f".ic v(vctrl)={vctrl} v(xfilter.zero)={vctrl}\n"
    body += ".options method=trap klu\n"
    return body


def control(cases):
    """One transient and one waveform file for each (name, parameters, stop, step) case."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name, parameters, stop, step in cases:
        lines += [f"alterparam {key} = {value}" for key, value in parameters.items()]
        lines += ["reset", f"tran 5p {stop:.6g} 0 {step}",
                  f"wrdata {name}.txt v(ref) v(en_pump) i(vmeter)", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def code_bits(code):
    return {f"bit{bit}": code >> bit & 1 for bit in range(3)}


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise spice.SimulationError("SIGNOFF_VDD is not set; run the bench through signoff") from None


def charges(name):
    """Reference-cycle bounds, charges and enable time of one case."""
    _, _, run_dir = spice.corner()
    wave = spice.read_wrdata(run_dir / f"{name}.txt", ["time", "v(ref)", "v(en_pump)", "i(vmeter)"])
    half = supply_volts() / 2
    bounds = pump.cycle_bounds(measure.crossings(wave["time"], wave["v(ref)"], half, minimum=3))
    enable = measure.crossings(wave["time"], wave["v(en_pump)"], half, minimum=0)
    return bounds, pump.cycle_charges(wave["time"], wave["i(vmeter)"], bounds), enable


def wake_runs():
    """Wake time and idle charge with en_pump stepped, against a run enabled throughout."""
    stop = FIRST_EDGE + (WAKE_CYCLES + 0.25) * PERIOD
    cases = []
    for code, sign in WAKE_CASES:
        for start in (0, 1):
            parameters = {**code_bits(code), "phase": f"{sign * PHASE_ERROR:.6g}", "enable_start": start}
            cases.append((f"wake_{code}_{start}", parameters, stop, WAKE_STEP))
    spice.run("wake", netlist(WAKE_VCTRL) + control(cases))

    results = []
    for code, sign in WAKE_CASES:
        _, reference, _ = charges(f"wake_{code}_1")
        settled = pump.settled_charge(reference, WAKE_SKIP, SPREAD)
        bounds, stepped, enable = charges(f"wake_{code}_0")
        if enable.size != 1:
            raise spice.SimulationError(f"code {code}: {enable.size} en_pump edges, 1 expected")
        results.append((code, sign, settled,
                        pump.wake_time(bounds, stepped, settled, enable[0], TOLERANCE),
                        pump.idle_fraction(bounds, stepped, settled, enable[0])))
    return results


def net_runs():
    """Mean charge a cycle with reference and fdiv in phase, for each vctrl and code."""
    stop = FIRST_EDGE + (NET_CYCLES + 0.25) * PERIOD
    results = {}
    for vctrl in NET_VCTRL:
        cases = [(f"net_{code}", {**code_bits(code), "phase": 0, "enable_start": 1}, stop, NET_STEP)
                 for code in CODES]
        spice.run(f"net_{vctrl:g}", netlist(vctrl) + time_grid(NET_CYCLES) + control(cases))
        for code in CODES:
            _, cycle, _ = charges(f"net_{code}")
            results[vctrl, code] = pump.settled_charge(cycle, NET_SKIP)
    return results


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    wake = wake_runs()
    for code, sign, settled, wake_s, idle in wake:
        print(f"code {code}, fdiv {sign * PHASE_ERROR * 1e9:+g} ns: {settled * 1e15:+.3f} fC a cycle, "
              f"wake {wake_s * 1e9:.1f} ns, idle {idle * 100:.3f} %", file=sys.stderr)
        spice.figure("wake_ns", wake_s * 1e9)
        spice.figure("idle_pct", idle * 100)

    net = net_runs()
    for (vctrl, code), charge in net.items():
        print(f"code {code}, vctrl {vctrl:g} V: net {charge * 1e15:+.4f} fC a cycle", file=sys.stderr)
    spice.figure("net_charge_fc", pump.worst_magnitude(list(net.values())) * 1e15)

    # Icp at the lowest code from the wake reference run and the in-phase run at the same vctrl
    lowest = CODES[0]
    late = next(settled for code, sign, settled, _, _ in wake if code == lowest and sign > 0)
    current = pump.pump_current(late, net[WAKE_VCTRL, lowest], PHASE_ERROR)
    worst = pump.worst_magnitude([charge for (_, code), charge in net.items() if code == lowest])
    spice.figure("icp_low_ua", current * 1e6)
    spice.figure("offset_ps", worst / current * 1e12)

    spice.figure("cpu_min", spice.cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(f"pump_wake: {failure}", file=sys.stderr)
        sys.exit(1)
