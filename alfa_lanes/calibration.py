# -----------------------------------------------------------------------------
# calibration.py    band search and gain trim rules
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass

REFERENCE_HZ  = 50e6
SEARCH_CYCLES = 32
TRIM_CYCLES   = 128
BANDS         = 8

# (4 + code) x count difference that places the bandwidth, for a 0.6 V trim
# step: 330 MHz/V at N = 16 gives a difference of 31.7 counts at code 3.
TRIM_PRODUCT  = 222


class CalibrationError(RuntimeError):
    """cal_error: the target lies outside every band."""


class TrimError(RuntimeError):
    """trim_error: the count difference is zero, negative or beyond the table."""


@dataclass
class Calibration:
    band: int
    pump_code: int
    count_low: int
    count_high: int


def window_count(frequency_hz, n_div, cycles):
    """Divider edges that an ideal counter sees in CYCLES reference cycles."""
    if frequency_hz <= 0 or n_div <= 0:
        raise ValueError("frequency and divide ratio must be positive")
    return math.floor(cycles * frequency_hz / (n_div * REFERENCE_HZ))


def band_search(search_count):
    """Three-step binary search at the mid tap, then the other band of the pair.

    SEARCH_COUNT(band) returns the 32-cycle count of BAND; counts rise with the
    band code. The band whose count is nearer 32 wins, the lower on a tie.
    """
    band = 0
    for bit in (4, 2, 1):
        if search_count(band | bit) <= SEARCH_CYCLES:
            band |= bit
    lower = search_count(band)
    if band == 0 and lower > SEARCH_CYCLES:
        return 0
    if band == BANDS - 1:
        return band
    upper = search_count(band + 1)
    return band + 1 if abs(upper - SEARCH_CYCLES) < abs(lower - SEARCH_CYCLES) else band


def pump_code(count_low, count_high):
    """Pump code from the trim counts at the low and high taps."""
    difference = count_high - count_low
    if difference <= 0:
        raise TrimError(f"count difference {difference}")
    code = round(TRIM_PRODUCT / difference) - 4
    if not 0 <= code <= 7:
        raise TrimError(f"count difference {difference} is beyond the table")
    return code


def calibrate(search_count, trim_counts):
    """Band search, then gain trim; one move of band if the target is not bracketed.

    TRIM_COUNTS(band) returns the 128-cycle counts at the low and high taps.
    """
    band = band_search(search_count)
    for attempt in range(2):
        low, high = trim_counts(band)
        if low <= TRIM_CYCLES <= high:
            return Calibration(band, pump_code(low, high), low, high)
        if attempt == 1:
            break
        band += 1 if high < TRIM_CYCLES else -1
        if not 0 <= band < BANDS:
            break
    raise CalibrationError(f"target not between the trim counts of band {band}")
