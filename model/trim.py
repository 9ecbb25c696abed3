# -----------------------------------------------------------------------------
# trim.py    gain trim of every band that reaches a target
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from alfa_lanes import calibration
from alfa_lanes.calibration import BANDS, REFERENCE_HZ, SEARCH_CYCLES, TRIM_CYCLES


@dataclass(frozen=True)
class TrimPoint:
    band:    int
    n_div:   int
    vctrl:   float
    low:     int
    high:    int
    code:    int = None
    error:   str = None
    chosen:  bool = False


def tap_count(parameters, band, n_div, tap, cycles):
    frequency = parameters.frequency_hz(band, parameters.taps[tap])
    return calibration.window_count(frequency, n_div, cycles)


def trim_counts(parameters, band, n_div):
    """Ideal 128-cycle counts at the low and high taps."""
    return (tap_count(parameters, band, n_div, "low", TRIM_CYCLES),
            tap_count(parameters, band, n_div, "high", TRIM_CYCLES))


def calibrated(parameters, n_div):
    """Band and code that the calibration rules give from ideal counts, or None."""
    try:
        return calibration.calibrate(lambda band: tap_count(parameters, band, n_div, "mid", SEARCH_CYCLES),
                                     lambda band: trim_counts(parameters, band, n_div))
    except (calibration.CalibrationError, calibration.TrimError):
        return None


def trim_points(parameters, n_div):
    """The trim of every band whose curve reaches N x 50 MHz inside the tuning window."""
    chosen = calibrated(parameters, n_div)
    points = []
    for band in range(BANDS):
        vctrl = parameters.lock_voltage(band, n_div * REFERENCE_HZ)
        if vctrl is None:
            continue
        low, high = trim_counts(parameters, band, n_div)
        picked = chosen is not None and chosen.band == band
        try:
            points.append(TrimPoint(band, n_div, vctrl, low, high, calibration.pump_code(low, high), chosen=picked))
        except calibration.TrimError as failure:
            points.append(TrimPoint(band, n_div, vctrl, low, high, error=str(failure), chosen=picked))
    return points


def shifted_code(point, shift):
    """Pump code with the count difference SHIFT counts off, or None where the trim fails."""
    try:
        return calibration.pump_code(point.low, point.high + shift)
    except calibration.TrimError:
        return None


class Extremes:
    """Lowest and highest of a figure, with the case that gave each."""

    def __init__(self):
        self.lowest = (math.inf, None)
        self.highest = (-math.inf, None)

    def add(self, value, case):
        if not math.isfinite(value):
            raise ValueError(f"{case}: the figure is not finite")
        if value < self.lowest[0]:
            self.lowest = (value, case)
        if value > self.highest[0]:
            self.highest = (value, case)

    @property
    def empty(self):
        return self.lowest[1] is None
