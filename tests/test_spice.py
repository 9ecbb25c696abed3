# -----------------------------------------------------------------------------
# test_spice.py    wrdata waveform file reader
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from alfa_lanes.spice import SimulationError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_good_file_gives_named_columns():
    columns = read_wrdata(CASES / "wrdata_good.txt", names=["TIME", "V(out)", "i(vdd)"])

    assert sorted(columns) == ["i(vdd)", "time", "v(out)"]
    np.testing.assert_array_equal(columns["time"], [0, 1e-9, 2e-9, 3e-9])
    np.testing.assert_array_equal(columns["v(out)"], [0, 0.9, 1.8, 0.9])
    np.testing.assert_array_equal(columns["i(vdd)"], [-1e-3, -2e-3, -3e-3, -2e-3])


@pytest.mark.parametrize("case", [
    "wrdata_absent.txt",
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_garbled.txt",
    "wrdata_short_row.txt",
    "wrdata_missing_column.txt",
    "wrdata_nan.txt",
])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_bad_file_raises(case):
    with pytest.raises(SimulationError):
        read_wrdata(CASES / case)


def test_absent_name_raises():
    with pytest.raises(SimulationError, match="v\\(in\\)"):
        read_wrdata(CASES / "wrdata_good.txt", names=["time", "v(in)"])
