# -----------------------------------------------------------------------------
# logic.py    control logic bench: cases, reset test, synthesis
# -----------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
for folder in ("scripts", "tb", "."):
    sys.path.insert(0, str((ROOT / folder).resolve()))

import synth_check

HARNESS     = ROOT / "tb" / "pll_ctrl_harness.sv"
RESET_TEST  = ROOT / "tb" / "pll_ctrl_reset.sv"
RESET_CASES = {"inputs_unknown": 0, "board_idle": 1}
CASES       = "pll_ctrl_cases"


class BenchError(RuntimeError):
    pass


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def work_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder).resolve() if folder else ROOT / "build" / "logic"
    path.mkdir(parents=True, exist_ok=True)
    return path


# -----------------------------------------------------------------------------
# reset test
# -----------------------------------------------------------------------------

def read_reset_log(text):
    """Unknown outputs that the reset test reports; its run must have finished its checks."""
    checks = re.findall(r"^checks = (\d+)$", text, re.MULTILINE)
    unknown = re.findall(r"^unknown_outputs = (\d+)$", text, re.MULTILINE)
    if len(checks) != 1 or len(unknown) != 1:
        raise BenchError("reset test log holds no single result")
    if int(checks[0]) == 0:
        raise BenchError("reset test made no check")
    return int(unknown[0])


def reset_case(workdir, case, board_idle):
    image = workdir / f"reset_{case}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "pll_ctrl_reset",
                            f"-Ppll_ctrl_reset.BOARD_IDLE={board_idle}",
                            *map(str, synth_check.sources()), str(RESET_TEST)],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (workdir / f"reset_{case}_build.log").write_text(build.stdout)
    if build.returncode != 0:
        raise BenchError(f"reset test does not compile: {build.stdout.strip().splitlines()[-1:]}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=workdir,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (workdir / f"reset_{case}.log").write_text(run.stdout)
    if run.returncode != 0:
        raise BenchError(f"reset test {case} exited with {run.returncode}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown output:"):
            print(f"# {case}: {line}")
    return read_reset_log(run.stdout)


def reset_test(workdir):
    """Unknown outputs of both reset cases together."""
    return sum(reset_case(workdir, case, board_idle) for case, board_idle in RESET_CASES.items())


# -----------------------------------------------------------------------------
# cocotb cases
# -----------------------------------------------------------------------------

def read_results(path):
    """Names of every case in a cocotb results file, and of those that failed."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no results file")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as garbled:
        raise BenchError(f"{path}: unreadable results ({garbled})") from None
    cases, failed = [], []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a case without a name")
        cases.append(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    if not cases:
        raise BenchError(f"{path}: no cases")
    return cases, failed


def case_names():
    """Every case that the cases module defines, parametrised ones expanded."""
    import importlib

    module = importlib.import_module(CASES)
    names = []
    for value in vars(module).values():
        if hasattr(value, "generate_tests"):
            names += [case.name for case in value.generate_tests()]
    if not names:
        raise BenchError(f"{CASES} defines no case")
    return names


def run_cases(workdir):
    from cocotb_tools.runner import get_runner

    build_dir = workdir / "sim"
    runner = get_runner("icarus")
    # the runner hands this process's sys.path to the simulator's Python
    environment = {"COCOTB_ANSI_OUTPUT": "0"}
    try:
        runner.build(sources=[*synth_check.sources(), HARNESS], hdl_toplevel="pll_ctrl_harness",
                     build_dir=build_dir, timescale=("1ns", "1ps"), always=True,
                     log_file=workdir / "cases_build.log")
        results = runner.test(test_module=CASES, hdl_toplevel="pll_ctrl_harness",
                              build_dir=build_dir, test_dir=build_dir, extra_env=environment,
                              results_xml=str(workdir / "results.xml"),
                              log_file=workdir / "cases.log")
    except SystemExit as stop:
        raise BenchError(f"cocotb run stopped with {stop.code}; see cases.log") from None
    except subprocess.CalledProcessError as failure:
        raise BenchError(f"cocotb build failed with {failure.returncode}; see cases_build.log") from None
    cases, failed = read_results(results)
    missing = sorted(set(case_names()) - set(cases))
    if missing:
        raise BenchError(f"{len(missing)} cases did not run, {missing[0]} first")
    return cases, failed


def main():
    workdir = work_dir()
    try:
        synthesis = synth_check.synthesise(workdir / "synth")
        if synthesis["latches"]:
            # a logic loop can keep Icarus from ever finishing a time step
            print(f"cells = {synthesis['cells']}")
            print(f"latches = {synthesis['latches']}")
            raise BenchError("the design holds latches or logic loops; no simulation was run")
        unknown = reset_test(workdir)
        cases, failed = run_cases(workdir)
    except (BenchError, synth_check.SynthesisError) as problem:
        print(f"logic bench failed: {problem}", file=sys.stderr)
        print(f"cpu_min = {cpu_minutes():.3g}")
        return 1

    for name in failed:
        print(f"# failed case: {name}")
    print(f"cases = {len(cases)}")
    print(f"failures = {len(failed)}")
    print(f"unknown_outputs = {unknown}")
    print(f"cells = {synthesis['cells']}")
    print(f"latches = {synthesis['latches']}")
    print(f"cpu_min = {cpu_minutes():.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
