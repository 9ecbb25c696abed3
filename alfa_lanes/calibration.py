# -----------------------------------------------------------------------------
# calibration.py    band search and gain trim rules
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

REFERENCE_HZ  = 50e6
SEARCH_CYCLES = 32
TRIM_CYCLES   = 128
LOCK_CYCLES   = 32
LOCK_WINDOWS  = 8
BANDS         = 8
CODES         = 8

# sequence waits, in reference cycles
BIAS_WAIT     = 25
RING_WAIT     = 25
BAND_WAIT     = 2
TAP_WAIT      = 25

# (2 + code) x count difference that places the bandwidth. The pump gives
# (2 + code) units of Iu, and the count difference between the low and high
# taps is proportional to Kvco x Iu x R_ladder / N, so their product holds
# Icp x R1 x Kvco / N near its design value.
TRIM_PRODUCT  = 200
UNIT_OFFSET   = 2


def trim_limits(product=TRIM_PRODUCT):
    """Largest count difference for each code, and the floor below code 7."""
    limits = [math.floor(product / (code + UNIT_OFFSET - 0.5)) for code in range(CODES)]
    return limits, math.floor(product / (CODES + UNIT_OFFSET - 0.5))


class CalibrationError(RuntimeError):
    """cal_error: the target lies outside every band."""


class TrimError(RuntimeError):
    """trim_error: the count difference is zero, negative or beyond the table."""


@dataclass(frozen=True)
class Calibration:
    band:          int
    pump_code:     int
    count_low:     int
    count_high:    int
    searched_band: int
    moved:         bool


def count_value(count, name):
    """A counter reading: an integer of zero or more."""
    whole = isinstance(count, (int, np.integer)) or (
        isinstance(count, (float, np.floating)) and float(count).is_integer())
    if isinstance(count, bool) or not whole or count < 0:
        raise ValueError(f"{name} must be a count of zero or more, not {count!r}")
    return int(count)


def window_count(frequency_hz, n_div, cycles):
    """Divider edges that an ideal counter sees in CYCLES reference cycles."""
    if isinstance(frequency_hz, bool) or not math.isfinite(frequency_hz) or frequency_hz <= 0:
        raise ValueError("frequency must be a positive finite number")
    n_div = count_value(n_div, "n_div")
    cycles = count_value(cycles, "cycles")
    if n_div == 0 or cycles == 0:
        raise ValueError("divide ratio and cycles must be positive")
    return math.floor(cycles * frequency_hz / (n_div * REFERENCE_HZ))


def band_search(search_count):
    """Three-step binary search at the mid tap, then the other band of the pair.

    SEARCH_COUNT(band) returns the 32-cycle count of BAND; counts rise with the
    band code. The band whose count is nearer 32 wins, the lower on a tie.
    """
    def count(band):
        return count_value(search_count(band), f"search count of band {band}")

    band = 0
    for bit in (4, 2, 1):
        if count(band | bit) <= SEARCH_CYCLES:
            band |= bit

    lower = count(band)
    if band == 0 and lower > SEARCH_CYCLES:
        return 0
    if band == BANDS - 1:
        return band
    upper = count(band + 1)
    return band + 1 if abs(upper - SEARCH_CYCLES) < abs(lower - SEARCH_CYCLES) else band


def pump_code(count_low, count_high, product=TRIM_PRODUCT):
    """Pump code from the trim counts at the low and high taps, by the threshold table."""
    difference = count_value(count_high, "count_high") - count_value(count_low, "count_low")
    if difference <= 0:
        raise TrimError(f"count difference {difference}")
    limits, floor = trim_limits(product)
    if difference > limits[0] or difference <= floor:
        raise TrimError(f"count difference {difference} is beyond the table")
    return max(code for code in range(CODES) if difference <= limits[code])


def calibrate(search_count, trim_counts):
    """Band search, then gain trim; one move of band if the target is not bracketed.

    A count difference of zero or less raises TrimError before any band move.

    TRIM_COUNTS(band) returns the 128-cycle counts at the low and high taps.
    """
    def counts(band):
        low, high = trim_counts(band)
        low = count_value(low, f"low-tap count of band {band}")
        high = count_value(high, f"high-tap count of band {band}")
        # A dead or inverted gain is no matter of band, so it stops at once.
        if high <= low:
            raise TrimError(f"count difference {high - low} in band {band}")
        return low, high

    searched = band_search(search_count)
    band = searched
    low, high = counts(band)

    # one band move, up when the high tap is still slow
    if not low <= TRIM_CYCLES <= high:
        band += 1 if high < TRIM_CYCLES else -1
        if not 0 <= band < BANDS:
            raise CalibrationError(f"target not between the trim counts of band {searched},"
                                   " and no band lies beyond it")
        low, high = counts(band)
        if not low <= TRIM_CYCLES <= high:
            raise CalibrationError(f"target not between the trim counts of band {searched} or band {band}")

    return Calibration(band, pump_code(low, high), low, high, searched, band != searched)
