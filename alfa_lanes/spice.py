# -----------------------------------------------------------------------------
# spice.py    ngspice runs and waveform files for the command benches
# -----------------------------------------------------------------------------

import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

FAILURE_PATTERNS = [
    r"^\s*error",
    r"\berror:",
    r"fatal",
    r"timestep too small",
    r"singular matrix",
    r"no such vector",
    r"could not find",
    r"unknown subckt",
    r"measure .* failed",
]


class SimulationError(RuntimeError):
    pass


def corner():
    """Header, cell netlist and run folder that signoff hands a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run the bench through signoff") from None


def run(name, body, workdir=None, includes=()):
    """Write deck NAME.sp around BODY, run it in batch mode and return its log."""
    header, netlist, run_dir = corner()
    workdir = Path(workdir or run_dir)
    workdir.mkdir(parents=True, exist_ok=True)
    lines = [f"* {name}", f".include {header}", f".include {netlist}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    deck = workdir / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n" + body.rstrip() + "\n.end\n")
    log = workdir / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    check_log(result.stdout, result.returncode, deck)
    return result.stdout


def check_log(text, returncode, deck):
    if returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {returncode}")
    for pattern in FAILURE_PATTERNS:
        hit = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if hit:
            line = text[text.rfind("\n", 0, hit.start()) + 1:text.find("\n", hit.end())]
            raise SimulationError(f"{deck}: {line.strip()}")


def cpu_seconds():
    """CPU time of every simulator run so far in this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no waveform file")
    with path.open() as handle:
        header = handle.readline().split()
        if not header:
            raise SimulationError(f"{path}: empty waveform file")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as garbled:
            raise SimulationError(f"{path}: unreadable waveform data ({garbled})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: waveform holds NaN or infinity")
    if header[0].lower() == "time":
        # event-driven models repeat a time point; the later sample holds
        if np.any(np.diff(data[:, 0]) < 0):
            raise SimulationError(f"{path}: time runs backwards")
        data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    for name in names or ():
        if name.lower() not in columns:
            raise SimulationError(f"{path}: no column {name}")
    return columns


def figure(name, value, digits=4):
    """Print one figure in the form that signoff reads."""
    print(f"{name} = {value:.{digits}g}", flush=True)
