# -----------------------------------------------------------------------------
# test_side_by_side.py    block runs side by side, on idle cores only
# -----------------------------------------------------------------------------

import threading
import time

import pytest

from model import blocks


class Counter:
    """Runs going at once, and the most seen."""

    def __init__(self):
        self.now, self.most, self.lock = 0, 0, threading.Lock()

    def run(self, seconds=0.05):
        with self.lock:
            self.now += 1
            self.most = max(self.most, self.now)
        time.sleep(seconds)
        with self.lock:
            self.now -= 1


@pytest.fixture(autouse=True)
def quick(monkeypatch):
    monkeypatch.setattr(blocks, "IDLE_WAIT", 0.01)


def test_busy_machine_runs_one_at_a_time(monkeypatch):
    monkeypatch.setattr(blocks, "idle_cores", lambda: 0)
    counter = Counter()
    with blocks.SideBySide(idle_only=True) as pool:
        jobs = [pool.submit(counter.run) for _ in range(5)]
        for job in jobs:
            job.result()
    assert counter.most == 1


def test_idle_machine_runs_side_by_side(monkeypatch):
    monkeypatch.setattr(blocks, "idle_cores", lambda: 8)
    counter = Counter()
    with blocks.SideBySide(idle_only=True) as pool:
        jobs = [pool.submit(counter.run, 0.3) for _ in range(4)]
        for job in jobs:
            job.result()
    assert counter.most == 4


def test_without_idle_only_every_run_goes(monkeypatch):
    monkeypatch.setattr(blocks, "idle_cores", lambda: 0)
    counter = Counter()
    with blocks.SideBySide(idle_only=False) as pool:
        jobs = [pool.submit(counter.run, 0.3) for _ in range(4)]
        for job in jobs:
            job.result()
    assert counter.most == 4


def test_the_calling_thread_never_waits(monkeypatch):
    monkeypatch.setattr(blocks, "idle_cores", lambda: 0)
    counter = Counter()
    with blocks.SideBySide(idle_only=True) as pool:
        job = pool.submit(counter.run, 0.3)
        time.sleep(0.05)
        pool.call(counter.run, 0.05)
        job.result()
    assert counter.most == 2


def test_unreadable_load_fails(monkeypatch):
    monkeypatch.setattr(blocks, "Path", lambda _: type("Garbled", (), {"read_text": lambda self: "0.1 0.2"})())
    with pytest.raises(blocks.spice.SimulationError):
        blocks.idle_cores()
