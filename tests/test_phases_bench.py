# -----------------------------------------------------------------------------
# test_phases_bench.py    the phases bench's second draw of samples
# -----------------------------------------------------------------------------

import pytest

from alfa_lanes import spice
from script_loader import load_script

phases_bench = load_script("phases")

HEADER = """* tt sample 8
.lib /kit/models/sky130.lib.spice tt
.param mc_mm_switch=1
.option seed=8 wnflag=1 itl4=100
.temp 27
"""


@pytest.fixture
def sample(tmp_path, monkeypatch):
    def write(text):
        header = tmp_path / "header.spice"
        header.write_text(text)
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        return header
    return write


def test_second_draw_moves_the_seed_only(sample):
    sample(HEADER)
    drawn = phases_bench.drawn_header(2).read_text()
    assert drawn == HEADER.replace(".option seed=8 ", ".option seed=20008 ")


@pytest.mark.parametrize("text", [HEADER.replace(".option seed=8 wnflag=1 itl4=100\n", ""),
                                  HEADER + ".option seed=9\n",
                                  HEADER.replace("seed=8", "seed=20008")])
def test_second_draw_needs_one_first_draw_seed(sample, text):
    sample(text)
    with pytest.raises(spice.SimulationError):
        phases_bench.drawn_header(2)
