# -----------------------------------------------------------------------------
# bench.py    stimulus lines shared by the command benches
# -----------------------------------------------------------------------------

from pathlib import Path

SAMPLER_LOAD = Path(__file__).resolve().parents[1] / "benches/sampler_load.sp"


def driven(name, node, source, supply="vdrive"):
    """NODE driven from SOURCE (a V-source value) through two kit inverters."""
    return "\n".join([
        f"V{name}  {name}_src 0 {source}",
        f"X{name}a {name}_src 0 0 {supply} {supply} {name}_mid sky130_fd_sc_hd__inv_1",
        f"X{name}b {name}_mid 0 0 {supply} {supply} {node} sky130_fd_sc_hd__inv_1",
    ])


def level(bit):
    return "dc {vdd}" if bit else "dc 0"


def step(bit_before, bit_after, at):
    """A code that changes once, with a 100 ps edge."""
    low, high = ("{vdd}" if bit_before else "0"), ("{vdd}" if bit_after else "0")
    return f"pwl(0 {low} {at} {low} {at + 100e-12:.6g} {high})"


def clock(period, delay, edge=100e-12):
    return f"pulse(0 {{vdd}} {delay:.6g} {edge:.3g} {edge:.3g} {period / 2 - edge:.6g} {period:.6g})"


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]
