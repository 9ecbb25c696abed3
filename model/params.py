# -----------------------------------------------------------------------------
# params.py    measured block parameters of one corner
# -----------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from alfa_lanes.calibration import BANDS, CODES

TABLES      = Path(__file__).resolve().parent / "params"
WINDOW      = (0.45, 1.35)
TAPS        = ("low", "mid", "high")
PULSE_FLOOR = 0.15e-9


class ParameterError(ValueError):
    """A parameter table that is missing, incomplete or not physical."""


# -----------------------------------------------------------------------------
# checks
# -----------------------------------------------------------------------------

def _number(table, key, where, positive=True):
    if key not in table:
        raise ParameterError(f"{where}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: {key} is not a finite number")
    if positive and value <= 0:
        raise ParameterError(f"{where}: {key} must be positive")
    return float(value)


def _series(table, key, where, length=None, rising=False, positive=False):
    if key not in table:
        raise ParameterError(f"{where}: no {key}")
    try:
        values = np.asarray(table[key], dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{where}: {key} is not a list of numbers") from None
    if values.ndim != 1 or values.size < 2 or (length is not None and values.size != length):
        raise ParameterError(f"{where}: {key} must be a list of {length or 'two or more'} numbers")
    if not np.all(np.isfinite(values)):
        raise ParameterError(f"{where}: {key} holds NaN or infinity")
    if rising and np.any(np.diff(values) <= 0):
        raise ParameterError(f"{where}: {key} must rise")
    if positive and np.any(values <= 0):
        raise ParameterError(f"{where}: {key} must be positive")
    return values


# -----------------------------------------------------------------------------
# parameter set
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    corner:          str
    vdd:             float
    taps:            dict
    tap_settle_s:    float
    band_vctrl:      tuple
    band_frequency:  tuple
    pump_vctrl:      np.ndarray
    pump_up_a:       np.ndarray
    pump_down_a:     np.ndarray
    iu_a:            float
    r1_ohm:          float
    c1_f:            float
    c2_f:            float
    pfd_reset_s:     float
    pulse_gain:      float
    pulse_offset_s:  float
    ring_start_s:    float
    divider_delay_s: float
    tuning_vctrl:    np.ndarray
    tuning_lag_s:    np.ndarray
    tuning_t50_s:    np.ndarray
    tuning_t90_s:    np.ndarray
    source:          dict

    @cached_property
    def _curves(self):
        return [PchipInterpolator(v, f, extrapolate=False)
                for v, f in zip(self.band_vctrl, self.band_frequency)]

    def frequency_hz(self, band, vctrl):
        """Ring frequency of BAND at VCTRL, straight beyond the measured ends."""
        curve, points, values = self._curves[band], self.band_vctrl[band], self.band_frequency[band]
        if vctrl < points[0]:
            slope = (values[1] - values[0]) / (points[1] - points[0])
            return max(float(values[0] + slope * (vctrl - points[0])), 0.0)
        if vctrl > points[-1]:
            slope = (values[-1] - values[-2]) / (points[-1] - points[-2])
            return float(values[-1] + slope * (vctrl - points[-1]))
        return float(curve(vctrl))

    def gain_hz_per_v(self, band, vctrl):
        """Slope of the band's curve at VCTRL."""
        points = self.band_vctrl[band]
        inside = min(max(vctrl, points[0]), points[-1])
        return float(self._curves[band].derivative()(inside))

    def lock_voltage(self, band, frequency):
        """Tuning voltage at which BAND runs at FREQUENCY, or None outside the window."""
        low, high = WINDOW
        if not self.frequency_hz(band, low) <= frequency <= self.frequency_hz(band, high):
            return None
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency_hz(band, middle) < frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def pump_up(self, code, vctrl):
        return float(np.interp(vctrl, self.pump_vctrl, self.pump_up_a[code]))

    def pump_down(self, code, vctrl):
        return float(np.interp(vctrl, self.pump_vctrl, self.pump_down_a[code]))

    def pump_current(self, code, vctrl):
        """Mean of the up and down currents, the small-signal pump gain."""
        return (self.pump_up(code, vctrl) + self.pump_down(code, vctrl)) / 2

    def pulse_current(self, code, vctrl):
        """Charge a second of phase error, the DC current times the gain measured on pulses."""
        return self.pump_current(code, vctrl) * self.pulse_gain

    def tuning_lag(self, vctrl):
        """Lag of the ring's frequency behind vctrl at VCTRL, held at the measured ends."""
        return float(np.interp(vctrl, self.tuning_vctrl, self.tuning_lag_s))

    def offset_charge(self, code, vctrl):
        """Net pump charge in a cycle of equal input phase, the measured offset at this code's current."""
        return self.pulse_current(code, vctrl) * self.pulse_offset_s


def pulse_fit(errors, charges, currents, where):
    """Gain over the DC currents and offset, from a pump's charge against the phase error.

    A line is fitted on each side of zero through the errors of at least
    PULSE_FLOOR. The gain is the mean of each side's slope over its DC
    current (CURRENTS, up then down), and the offset the mean of the two
    lines' values at zero over their slopes, the up pulse beyond the phase
    error.
    """
    lines = []
    for side, current in zip((1, -1), currents):
        chosen = side * errors >= PULSE_FLOOR
        if np.count_nonzero(chosen) < 2 or np.ptp(errors[chosen]) == 0:
            raise ParameterError(f"{where}: fewer than two distinct phase errors of {PULSE_FLOOR * 1e9:.1f} ns "
                                 f"or more {'late' if side > 0 else 'early'}")
        slope, value = np.polyfit(errors[chosen], charges[chosen], 1)
        if slope <= 0:
            raise ParameterError(f"{where}: the charge falls as the phase error rises")
        lines.append((slope / current, value / slope))
    (late_gain, late_offset), (early_gain, early_offset) = lines
    return (late_gain + early_gain) / 2, (late_offset + early_offset) / 2


def parameters_from_table(table, where="parameters"):
    """Checked Parameters from a parsed table."""
    if not isinstance(table, dict):
        raise ParameterError(f"{where}: not a table")
    corner = table.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"{where}: no corner")

    taps = table.get("taps")
    if not isinstance(taps, dict):
        raise ParameterError(f"{where}: no taps")
    taps = {name: _number(taps, name, f"{where} taps") for name in TAPS}
    if not taps["low"] < taps["mid"] < taps["high"]:
        raise ParameterError(f"{where}: taps must rise from low to high")

    bands = table.get("bands")
    if not isinstance(bands, list) or len(bands) != BANDS:
        raise ParameterError(f"{where}: bands must list {BANDS} bands")
    band_vctrl, band_frequency = [], []
    for index, band in enumerate(bands):
        if not isinstance(band, dict) or band.get("band") != index:
            raise ParameterError(f"{where}: band {index} is missing or out of order")
        vctrl = _series(band, "vctrl", f"{where} band {index}", rising=True)
        frequency = _series(band, "frequency_hz", f"{where} band {index}", length=vctrl.size,
                            rising=True, positive=True)
        band_vctrl.append(vctrl)
        band_frequency.append(frequency)

    pump = table.get("pump")
    if not isinstance(pump, dict):
        raise ParameterError(f"{where}: no pump")
    pump_vctrl = _series(pump, "vctrl", f"{where} pump", rising=True)
    currents = {}
    for side in ("up_a", "down_a"):
        rows = pump.get(side)
        if not isinstance(rows, list) or len(rows) != CODES:
            raise ParameterError(f"{where}: pump {side} must list {CODES} codes")
        currents[side] = np.array([_series({side: row}, side, f"{where} pump code {code}",
                                           length=pump_vctrl.size, positive=True)
                                   for code, row in enumerate(rows)])

    loop_filter = table.get("filter")
    if not isinstance(loop_filter, dict):
        raise ParameterError(f"{where}: no filter")

    pulse = table.get("pump_pulse")
    if not isinstance(pulse, dict):
        raise ParameterError(f"{where}: no pump_pulse")
    code = pulse.get("code")
    if isinstance(code, bool) or code not in range(CODES):
        raise ParameterError(f"{where}: pump_pulse code must be a code of 0 to {CODES - 1}")
    pulse_vctrl = _number(pulse, "vctrl", f"{where} pump_pulse")
    errors = _series(pulse, "error_s", f"{where} pump_pulse")
    charges = _series(pulse, "charge_c", f"{where} pump_pulse", length=errors.size)
    direct = (np.interp(pulse_vctrl, pump_vctrl, currents["up_a"][code]),
              np.interp(pulse_vctrl, pump_vctrl, currents["down_a"][code]))
    pulse_gain, pulse_offset = pulse_fit(errors, charges, direct, f"{where} pump_pulse")

    tuning = table.get("tuning")
    if not isinstance(tuning, dict):
        raise ParameterError(f"{where}: no tuning")
    tuning_vctrl = _series(tuning, "vctrl", f"{where} tuning", rising=True)
    tuning_times = {key: _series(tuning, key, f"{where} tuning", length=tuning_vctrl.size, positive=True)
                    for key in ("lag_s", "t50_s", "t90_s")}

    return Parameters(
        corner=corner,
        vdd=_number(table, "vdd", where),
        taps=taps,
        tap_settle_s=_number(table, "tap_settle_s", where),
        band_vctrl=tuple(band_vctrl),
        band_frequency=tuple(band_frequency),
        pump_vctrl=pump_vctrl,
        pump_up_a=currents["up_a"],
        pump_down_a=currents["down_a"],
        iu_a=_number(table, "iu_a", where),
        r1_ohm=_number(loop_filter, "r1_ohm", f"{where} filter"),
        c1_f=_number(loop_filter, "c1_f", f"{where} filter"),
        c2_f=_number(loop_filter, "c2_f", f"{where} filter"),
        pfd_reset_s=_number(table, "pfd_reset_s", where),
        pulse_gain=float(pulse_gain),
        pulse_offset_s=float(pulse_offset),
        ring_start_s=_number(table, "ring_start_s", where),
        divider_delay_s=_number(table, "divider_delay_s", where),
        tuning_vctrl=tuning_vctrl,
        tuning_lag_s=tuning_times["lag_s"],
        tuning_t50_s=tuning_times["t50_s"],
        tuning_t90_s=tuning_times["t90_s"],
        source={key: table[key] for key in ("generator", "run") if key in table},
    )


def load_parameters(corner):
    """Parameters of CORNER from model/params/CORNER.json, or from a path to a table."""
    path = Path(corner)
    if path.suffix != ".json":
        path = TABLES / f"{corner}.json"
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter table")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as garbled:
        raise ParameterError(f"{path}: unreadable ({garbled})") from None
    return parameters_from_table(table, str(path))


def write_parameters(table, path):
    """Check TABLE and write it as JSON."""
    parameters_from_table(table, str(path))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(table, indent=1) + "\n")
