# -----------------------------------------------------------------------------
# test_logic_rtl.py    RTL constants against the calibration rules
# -----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from alfa_lanes import calibration

PACKAGE = Path(__file__).resolve().parents[1] / "rtl" / "pll_ctrl_pkg.sv"
SHARED  = ["SEARCH_CYCLES", "TRIM_CYCLES", "LOCK_CYCLES", "LOCK_WINDOWS",
           "BIAS_WAIT", "RING_WAIT", "BAND_WAIT", "TAP_WAIT"]


def package_constants(text):
    return {name: int(value) for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}


def trim_defaults(text):
    entries = {int(index): int(value) for index, value in re.findall(r"4'd(\d+):\s*return\s+8'd(\d+);", text)}
    floor = re.findall(r"default:\s*return\s+8'd(\d+);", text)
    if sorted(entries) != list(range(calibration.CODES)) or len(floor) != 1:
        raise ValueError("trim table defaults are incomplete")
    return [entries[code] for code in range(calibration.CODES)], int(floor[0])


@pytest.mark.parametrize("name", SHARED)
def test_sequence_constants_match_rules(name):
    constants = package_constants(PACKAGE.read_text())

    assert constants[name] == getattr(calibration, name)


def test_trim_table_defaults_match_rules():
    assert trim_defaults(PACKAGE.read_text()) == calibration.trim_limits()


def test_trim_table_fits_its_registers():
    constants = package_constants(PACKAGE.read_text())
    limits, floor = calibration.trim_limits()

    assert max(limits + [floor]) < 2 ** constants["LIMIT_BITS"]
    assert constants["TRIM_ENTRIES"] == len(limits) + 1


def test_incomplete_table_is_refused():
    text = PACKAGE.read_text().replace("4'd3:", "4'd9:")
    with pytest.raises(ValueError):
        trim_defaults(text)
