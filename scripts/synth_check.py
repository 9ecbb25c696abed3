# -----------------------------------------------------------------------------
# synth_check.py    sky130hd synthesis of the control logic
# -----------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
FILE_LIST = ROOT / "rtl" / "pll_ctrl.f"
TOP       = "pll_ctrl"
LIBERTY   = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# generic cell types that hold state without a clock edge
LATCH_TYPES = ("$_DLATCH", "$_SR_", "$dlatch", "$adlatch", "$dlatchsr", "$sr")


class SynthesisError(RuntimeError):
    pass


def sources(file_list=FILE_LIST):
    """RTL files named in FILE_LIST, relative to the repository root."""
    file_list = Path(file_list)
    if not file_list.is_file():
        raise SynthesisError(f"{file_list}: no file list")
    names = [line.strip() for line in file_list.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if not names:
        raise SynthesisError(f"{file_list}: empty file list")
    paths = [ROOT / name for name in names]
    for path in paths:
        if not path.is_file():
            raise SynthesisError(f"{path}: missing source")
    return paths


def liberty():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SynthesisError("PDK_ROOT is not set")
    path = Path(kit) / LIBERTY
    if not path.is_file():
        raise SynthesisError(f"{path}: no Liberty file")
    return path


def read_stat(path):
    """Cell count, cell types and area of the one module in a stat -json file."""
    try:
        modules = json.loads(Path(path).read_text())["modules"]
    except (OSError, ValueError, KeyError) as problem:
        raise SynthesisError(f"{path}: unreadable statistics ({problem})") from None
    if len(modules) != 1:
        raise SynthesisError(f"{path}: {len(modules)} modules after flattening")
    module = next(iter(modules.values()))
    return module["num_cells"], module.get("num_cells_by_type", {}), module.get("area")


def count_latches(cell_types, check_text):
    """Latch cells, plus logic loops, which is how an always_comb that holds a value comes out."""
    cells = sum(number for name, number in cell_types.items() if name.startswith(LATCH_TYPES))
    return cells + check_text.count("found logic loop")


def synthesise(workdir, files=None, top=TOP):
    """Map TOP to sky130hd in WORKDIR; return its cells, latches and area."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    files = [Path(name).resolve() for name in (files or sources())]
    library = liberty()

    script = workdir / "synth.ys"
    script.write_text("\n".join([
        f"read_slang {' '.join(str(name) for name in files)} --top {top}",
        f"hierarchy -check -top {top}",
        f"synth -flatten -top {top}",
        "tee -q -o check.txt check",
        "tee -q -o generic.json stat -json",
        f"dfflibmap -liberty {library}",
        f"abc -liberty {library} -dont_use *lpflow*",
        "opt_clean",
        f"tee -q -o mapped.json stat -json -liberty {library}",
    ]) + "\n")

    # yosys-abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-l", "synth.log", "-s", script.name], cwd=workdir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            env=environment)
    if result.returncode != 0:
        log_path = workdir / "synth.log"
        log_text = log_path.read_text() if log_path.is_file() else result.stdout
        errors = [line for line in log_text.splitlines() if "ERROR" in line]
        raise SynthesisError(errors[-1] if errors else f"yosys exited with {result.returncode}")

    check_path = workdir / "check.txt"
    if not check_path.is_file():
        raise SynthesisError("yosys wrote no design check")
    _, generic_types, _ = read_stat(workdir / "generic.json")
    cells, _, area = read_stat(workdir / "mapped.json")
    if area is None:
        raise SynthesisError("mapped statistics hold no area")
    check_text = check_path.read_text()
    problems = re.findall(r"Found and reported (\d+) problems", check_text)
    if len(problems) != 1:
        raise SynthesisError("unreadable design check")
    latches = count_latches(generic_types, check_text)
    if int(problems[0]) > check_text.count("found logic loop"):
        raise SynthesisError(f"yosys check reported {problems[0]} problems; see {check_path}")
    return {"cells": cells, "latches": latches, "area_um2": area}


def main():
    workdir = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "synth"
    try:
        result = synthesise(workdir)
    except SynthesisError as problem:
        print(f"synthesis failed: {problem}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 1 if result["latches"] else 0


if __name__ == "__main__":
    sys.exit(main())
