# -----------------------------------------------------------------------------
# test_shared_runs.py    one set of block runs for the benches of a corner
# -----------------------------------------------------------------------------

import pytest

from model import blocks


@pytest.fixture
def corner(tmp_path, monkeypatch):
    """A run folder, header and cells as signoff writes them, and a shared folder."""
    run_dir = tmp_path / "model" / "tt"
    run_dir.mkdir(parents=True)
    header, netlist = run_dir / "header.spice", run_dir / "cells.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    netlist.write_text("* The cells of bench model\n.subckt ring a b\n.ends\n")
    for name in list(blocks.os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(blocks, "SHARED_RUNS", tmp_path / "shared")
    return run_dir


def other_bench(corner, monkeypatch, first_line="* The cells of bench agreement\n"):
    """The same corner as another bench sees it: its own folder and cells' title."""
    run_dir = corner.parent.parent / "agreement" / "tt"
    run_dir.mkdir(parents=True)
    (run_dir / "header.spice").write_text((corner / "header.spice").read_text())
    body = (corner / "cells.spice").read_text().split("\n", 1)[1]
    (run_dir / "cells.spice").write_text(first_line + body)
    monkeypatch.setenv("SIGNOFF_HEADER", str(run_dir / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run_dir / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    return run_dir


def test_key_ignores_run_paths_and_comments(corner, monkeypatch):
    key = blocks.inputs_key()
    other_bench(corner, monkeypatch)
    assert blocks.inputs_key() == key


@pytest.mark.parametrize("change", ["header", "cells", "corner"])
def test_key_follows_every_input(corner, monkeypatch, change):
    key = blocks.inputs_key()
    if change == "header":
        (corner / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.7\n")
    elif change == "cells":
        (corner / "cells.spice").write_text("* The cells of bench model\n.subckt ring a b c\n.ends\n")
    else:
        monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert blocks.inputs_key() != key


def test_the_second_bench_reads_the_first_ones_runs(corner, monkeypatch):
    made = []

    def measure(command):
        made.append(command)
        return {"corner": "tt", "taps": {"low": 0.45, "mid": 0.9, "high": 1.35}}

    monkeypatch.setattr(blocks, "measure_parameters", measure)
    first, first_dir = blocks.shared_parameters("python3 scripts/model.py")
    other_bench(corner, monkeypatch)
    second, second_dir = blocks.shared_parameters("python3 scripts/model.py --agreement")
    assert made == ["python3 scripts/model.py"]
    assert first == second
    assert first_dir == second_dir == str(corner)


def test_other_cells_make_their_own_runs(corner, monkeypatch):
    made = []
    monkeypatch.setattr(blocks, "measure_parameters",
                        lambda command: made.append(command) or {"corner": "tt"})
    blocks.shared_parameters("first")
    run_dir = other_bench(corner, monkeypatch)
    (run_dir / "cells.spice").write_text("* The cells of bench agreement\n.subckt ring a b c\n.ends\n")
    blocks.shared_parameters("second")
    assert made == ["first", "second"]
