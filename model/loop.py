# -----------------------------------------------------------------------------
# loop.py    sampled loop: transfer functions, bandwidth and margin
# -----------------------------------------------------------------------------

import math
import warnings

import control as ct
import numpy as np
from scipy.optimize import brentq

from alfa_lanes.calibration import REFERENCE_HZ

PERIOD      = 1 / REFERENCE_HZ
SWEEP_START = 1e3


# -----------------------------------------------------------------------------
# measurements on transfer functions
# -----------------------------------------------------------------------------

def response(system, frequency_hz):
    """Complex response at FREQUENCY_HZ, on the unit circle for a sampled system."""
    frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    if isinstance(system, Cascade):
        return system(frequency_hz)
    omega = 2 * np.pi * frequency_hz
    return np.asarray(ct.frequency_response(system, omega).complex).reshape(omega.shape)


class Cascade:
    """A continuous path into the sampled loop, as a function of frequency in Hz.

    python-control will not multiply a continuous system by a sampled one, so
    the product is taken on the frequency axis. Only the baseband term is kept,
    which holds while the path falls well before half the reference rate.
    """

    def __init__(self, continuous, sampled_part):
        self.continuous = continuous
        self.sampled = sampled_part

    def __call__(self, frequency_hz):
        return response(self.continuous, frequency_hz) * response(self.sampled, frequency_hz)


def closed_loop_bandwidth(system, top_hz=None):
    """Frequency at which the gain first falls 3 dB below its DC gain.

    control.bandwidth evaluates a sampled system at z = jw rather than on the
    unit circle, so the crossing is found here from frequency_response.
    """
    top_hz = top_hz or (0.5 / system.dt if system.isdtime(strict=True) else 1e9)
    dc = abs(complex(np.squeeze(system.dcgain())))
    if not np.isfinite(dc) or dc == 0:
        raise ValueError("the closed loop has no finite DC gain")
    level = dc / math.sqrt(2)
    grid = np.geomspace(SWEEP_START, top_hz * 0.999, 2000)
    below = np.flatnonzero(np.abs(response(system, grid)) < level)
    if below.size == 0:
        raise ValueError(f"the closed loop does not fall 3 dB below {top_hz / 1e6:.3g} MHz")
    first = below[0]
    if first == 0:
        raise ValueError("the closed loop is already 3 dB down at the start of the sweep")
    return brentq(lambda f: abs(response(system, f)[0]) - level, grid[first - 1], grid[first], xtol=1.0)


def phase_margin_deg(open_loop):
    """Phase margin of OPEN_LOOP, and its crossover frequency in Hz."""
    # control falls back to its frequency-response method on sampled loops and
    # warns on every call, so the warning is dropped here
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", message="stability_margins: Falling back")
        _, margin, _, crossover = ct.margin(open_loop)
    if not np.isfinite(margin):
        raise ValueError("the open loop has no gain crossover")
    return float(margin), float(crossover / (2 * np.pi))


# -----------------------------------------------------------------------------
# the loop at one operating point
# -----------------------------------------------------------------------------

class Loop:
    """Sampled loop of one band, divide ratio and pump code at the lock point.

    The pump's charge into the R1-C1-C2 filter, its DC current times the
    charge gain measured on pulses, is taken once a reference cycle, as an
    impulse, so the open loop is the impulse-invariant sample of
    pump x filter x tuning x oscillator x divider. The tuning path (V-to-I
    and the ring's gate lines) is one pole at the lag measured at vctrl.
    Phases are in radians: the reference's at the PFD, the output's at the
    oscillator.
    """

    def __init__(self, parameters, band, n_div, pump_code, vctrl=None, gain_scale=1.0):
        self.band, self.n_div, self.pump_code = band, n_div, pump_code
        if vctrl is None:
            vctrl = parameters.lock_voltage(band, n_div * REFERENCE_HZ)
            if vctrl is None:
                raise ValueError(f"band {band} does not reach {n_div} x 50 MHz inside the tuning window")
        self.vctrl = vctrl
        self.kvco_hz_per_v = parameters.gain_hz_per_v(band, vctrl)
        self.icp_a = parameters.pulse_current(pump_code, vctrl) * gain_scale
        self.tuning_lag_s = parameters.tuning_lag(vctrl)
        r1, c1, c2 = parameters.r1_ohm, parameters.c1_f, parameters.c2_f
        self.r1, self.c1, self.c2 = r1, c1, c2

        s = ct.tf("s")
        self.pump = ct.tf([self.icp_a / (2 * np.pi)], [1], name="pump")
        self.filter = ct.tf((1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2))),
                            name="filter")
        self.tuning = ct.tf([1], [self.tuning_lag_s, 1], name="tuning")
        self.oscillator = ct.tf(2 * np.pi * self.kvco_hz_per_v / s, name="oscillator")
        self.divider = ct.tf([1 / n_div], [1], name="divider")
        self.r1_divider = ct.tf([c1], [r1 * c1 * c2, c1 + c2], name="r1_divider")

        continuous = self.pump * self.filter * self.tuning * self.oscillator * self.divider
        self.open_loop = sampled(continuous)

    # -------------------------------------------------------------------------
    # transfer functions to the output phase
    # -------------------------------------------------------------------------

    def reference_to_output(self):
        """Reference phase (rad) to output phase (rad): low-pass, DC gain N."""
        return self.n_div * ct.feedback(self.open_loop, 1)

    def oscillator_to_output(self):
        """Free-running oscillator phase (rad) to output phase (rad): high-pass."""
        return ct.feedback(ct.tf([1], [1], PERIOD), self.open_loop)

    def vctrl_current_to_output(self):
        """Noise current into vctrl, the pump's output node (A), to output phase (rad).

        A Cascade: filter x tuning x oscillator, continuous, times 1 / (1 + L) of the loop.
        """
        return Cascade(self.filter * self.tuning * self.oscillator, self.oscillator_to_output())

    def r1_voltage_to_output(self):
        """Noise voltage in series with R1 (V) to output phase (rad).

        A Cascade: the R1-C1-C2 divider onto vctrl x tuning x oscillator,
        continuous, times 1 / (1 + L) of the loop.
        """
        return Cascade(self.r1_divider * self.tuning * self.oscillator, self.oscillator_to_output())

    def transfers(self):
        """The four transfers to the output phase, by the names that model.jitter reads.

        Each is a python-control system or a Cascade, which is called with a
        frequency in Hz.
        """
        return {"oscillator":    self.oscillator_to_output(),
                "vctrl_current": self.vctrl_current_to_output(),
                "r1_voltage":    self.r1_voltage_to_output(),
                "reference":     self.reference_to_output()}

    # -------------------------------------------------------------------------
    # figures
    # -------------------------------------------------------------------------

    def bandwidth_hz(self):
        return closed_loop_bandwidth(self.reference_to_output())

    def phase_margin(self):
        return phase_margin_deg(self.open_loop)

    def phase_step(self, cycles):
        """Phase error at each reference edge after a unit phase step, starting in lock."""
        error = ct.feedback(ct.tf([1], [1], PERIOD), self.open_loop)
        _, values = ct.step_response(error, T=np.arange(cycles) * PERIOD)
        return np.asarray(values).ravel()


def sampled(system):
    """Impulse-invariant sample at the reference period, T h(kT)."""
    return ct.sample_system(system, PERIOD, method="impulse")
