# -----------------------------------------------------------------------------
# sequence.py    cold start of the plant by the calibration rules
# -----------------------------------------------------------------------------

from dataclasses import dataclass, field

from alfa_lanes import calibration
from alfa_lanes.calibration import (BAND_WAIT, BIAS_WAIT, LOCK_CYCLES, LOCK_WINDOWS, RING_WAIT,
                                    SEARCH_CYCLES, TAP_WAIT, TRIM_CYCLES)
from model.plant import PERIOD, Plant

SELECT      = {"low": 0, "mid": 1, "high": 2}
SEARCH_RUNS = 4
LOCK_LIMIT  = 5000


@dataclass
class ColdStart:
    n_div:     int
    locked:    bool
    cycles:    int
    phases:    dict = field(default_factory=dict)
    band:      int = None
    pump_code: int = None
    counts:    dict = field(default_factory=dict)
    error:     str = None

    @property
    def time_s(self):
        return self.cycles * PERIOD


def divider_codes(n_div):
    if not 12 <= n_div <= 16:
        raise ValueError(f"N = {n_div} is outside 12 to 16")
    return (4, 0) if n_div == 16 else (3, n_div - 12)


class Sequencer:
    """The logic's start-up, search, trim and lock detector, driving a plant."""

    def __init__(self, plant):
        self.plant = plant
        self.cycle = 0
        self.edges = []

    def wait(self, cycles):
        for _ in range(cycles):
            start = self.cycle * PERIOD
            self.edges += [start + edge for edge in self.plant.step()]
            self.cycle += 1

    def count(self, cycles):
        """fdiv edges in the next CYCLES reference cycles, sampled half a period early."""
        first = (self.cycle - 0.5) * PERIOD
        self.wait(cycles)
        last = (self.cycle - 0.5) * PERIOD
        return sum(first <= edge < last for edge in self.edges)

    def select(self, side, cycles=TAP_WAIT):
        self.plant.force_sel = SELECT[side]
        self.wait(cycles)

    # -------------------------------------------------------------------------
    # calibration windows
    # -------------------------------------------------------------------------

    def search_window(self, band):
        self.plant.band = band
        self.wait(BAND_WAIT)
        return self.count(SEARCH_CYCLES)

    def trim_window(self, band):
        self.plant.band = band
        self.select("low")
        low = self.count(TRIM_CYCLES)
        self.select("high")
        high = self.count(TRIM_CYCLES)
        return low, high

    def calibrate(self):
        """Band search and gain trim by the project's rules, each window run on the plant."""
        searched = {}

        def search_count(band):
            if band not in searched:
                searched[band] = self.search_window(band)
            return searched[band]

        band = calibration.band_search(search_count)
        # The logic always spends a fourth window, on the upper band of the pair.
        if len(searched) < SEARCH_RUNS:
            upper = min(band + 1, calibration.BANDS - 1)
            searched[upper] = self.search_window(upper)
        return calibration.calibrate(lambda band: searched[band], self.trim_window)


def cold_start(parameters, n_div, faults=(), limit=LOCK_LIMIT):
    """Cold start at N_DIV until the lock flag rises, or LIMIT cycles after release."""
    plant = Plant(parameters, faults)
    plant.p, plant.s = divider_codes(n_div)
    run = Sequencer(plant)
    report = ColdStart(n_div, False, 0)
    marks = [("start", 0)]

    # bias and ring
    plant.en_bias, plant.force, plant.force_sel = 1, 1, SELECT["mid"]
    run.wait(BIAS_WAIT)
    plant.en_ring = 1
    run.wait(RING_WAIT)
    marks.append(("start-up", run.cycle))

    # search and trim
    try:
        result = run.calibrate()
    except (calibration.CalibrationError, calibration.TrimError) as failure:
        report.error = f"{type(failure).__name__}: {failure}"
        return finish(report, marks + [("search and trim", run.cycle)], run)
    report.band, report.pump_code = result.band, result.pump_code
    report.counts = {"low": result.count_low, "high": result.count_high}
    marks.append(("search and trim", run.cycle))

    # release at the mid tap
    plant.band, plant.pump_code = result.band, result.pump_code
    run.select("mid")
    plant.force, plant.en_pump = 0, 1
    run.wait(1)
    release = run.cycle
    marks.append(("release", release))

    # lock detector
    good = 0
    while good < LOCK_WINDOWS:
        if run.cycle - release > limit:
            report.error = f"not locked {limit} cycles after release"
            return finish(report, marks + [("acquisition", run.cycle)], run)
        good = good + 1 if run.count(LOCK_CYCLES) == LOCK_CYCLES else 0
    acquired = run.cycle - LOCK_WINDOWS * LOCK_CYCLES
    marks += [("acquisition", acquired), ("lock detector", run.cycle)]

    report.locked = True
    return finish(report, marks, run)


def finish(report, marks, run):
    """Time in each phase between consecutive marks."""
    report.cycles = run.cycle
    report.phases = {name: (cycle - previous) * PERIOD
                     for (_, previous), (name, cycle) in zip(marks, marks[1:])}
    return report
