# -----------------------------------------------------------------------------
# test_side_by_side.py    block runs side by side
# -----------------------------------------------------------------------------

import threading
import time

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
        return seconds


def test_every_submitted_run_goes_at_once():
    counter = Counter()
    with blocks.SideBySide() as pool:
        jobs = [pool.submit(counter.run, 0.3) for _ in range(4)]
        assert [job.result() for job in jobs] == [0.3] * 4
    assert counter.most == 4


def test_no_more_than_the_parallel_runs(monkeypatch):
    monkeypatch.setattr(blocks, "PARALLEL_RUNS", 2)
    counter = Counter()
    with blocks.SideBySide() as pool:
        jobs = [pool.submit(counter.run, 0.1) for _ in range(5)]
        for job in jobs:
            job.result()
    assert counter.most == 2


def test_the_calling_thread_goes_beside_the_others():
    counter = Counter()
    with blocks.SideBySide() as pool:
        job = pool.submit(counter.run, 0.3)
        time.sleep(0.05)
        assert pool.call(counter.run, 0.05) == 0.05
        job.result()
    assert counter.most == 2
