# -----------------------------------------------------------------------------
# test_logic_bench.py    logic bench results, reset log and synthesis counts
# -----------------------------------------------------------------------------

import os
import shutil
from pathlib import Path

import pytest

from script_loader import load_script

CASES = Path(__file__).resolve().parent / "cases"

logic = load_script("logic")
synth_check = load_script("synth_check")

needs_yosys = pytest.mark.skipif(shutil.which("yosys") is None or not os.environ.get("PDK_ROOT"),
                                 reason="yosys and the kit are needed to synthesise")


# -----------------------------------------------------------------------------
# cocotb results
# -----------------------------------------------------------------------------

def test_results_count_failures_and_errors():
    cases, failed = logic.read_results(CASES / "logic_results_mixed.xml")

    assert len(cases) == 3
    assert failed == ["cold_start_lock/corner=tt/divider=16", "dead_v2i"]


@pytest.mark.parametrize("name", ["logic_results_empty.xml", "logic_results_garbled.xml",
                                  "logic_results_absent.xml"])
def test_results_without_cases_fail(name):
    with pytest.raises(logic.BenchError):
        logic.read_results(CASES / name)


# -----------------------------------------------------------------------------
# reset test log
# -----------------------------------------------------------------------------

def test_reset_log_known_answers():
    assert logic.read_reset_log((CASES / "logic_reset_clean.log").read_text()) == 0
    assert logic.read_reset_log((CASES / "logic_reset_unknown.log").read_text()) == 2


@pytest.mark.parametrize("name", ["logic_reset_cut.log", "logic_reset_no_checks.log"])
def test_reset_log_unfinished_fails(name):
    with pytest.raises(logic.BenchError):
        logic.read_reset_log((CASES / name).read_text())


def test_reset_log_empty_fails():
    with pytest.raises(logic.BenchError):
        logic.read_reset_log("")


# -----------------------------------------------------------------------------
# synthesis counts
# -----------------------------------------------------------------------------

def test_latch_count_from_types_and_loops():
    types = {"$_DLATCH_P_": 2, "$_DFF_PN0_": 5, "$_SR_PP_": 1, "$_MUX_": 3}
    log = "Warning: found logic loop in module a:\nWarning: found logic loop in module b:\n"

    assert synth_check.count_latches(types, log) == 5
    assert synth_check.count_latches({"$_DFF_P_": 4}, "") == 0


def test_garbled_statistics_fail():
    with pytest.raises(synth_check.SynthesisError):
        synth_check.read_stat(CASES / "logic_stat_garbled.json")
    with pytest.raises(synth_check.SynthesisError):
        synth_check.read_stat(CASES / "logic_stat_absent.json")


@needs_yosys
@pytest.mark.parametrize("name, top, latches", [("logic_latch_comb.sv", "latch_comb", 1),
                                                ("logic_latch_star.sv", "latch_star", 1),
                                                ("logic_flop.sv", "flop", 0)])
def test_synthesis_latches(tmp_path, name, top, latches):
    result = synth_check.synthesise(tmp_path, files=[CASES / name], top=top)

    assert result["latches"] == latches
    assert result["cells"] >= 1


@needs_yosys
@pytest.mark.parametrize("name, top", [("logic_missing_module.sv", "wrapper"),
                                       ("logic_no_cells.sv", "no_cells")])
def test_synthesis_problems_fail(tmp_path, name, top):
    with pytest.raises(synth_check.SynthesisError):
        synth_check.synthesise(tmp_path, files=[CASES / name], top=top)


def test_missing_source_fails(tmp_path):
    listing = tmp_path / "files.f"
    listing.write_text("rtl/not_there.sv\n")
    with pytest.raises(synth_check.SynthesisError):
        synth_check.sources(listing)
