# -----------------------------------------------------------------------------
# jitter.py    random jitter estimate from the ISF and .noise
# -----------------------------------------------------------------------------

import json
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import control
import numpy as np

from alfa_lanes import measure, spice
from alfa_lanes.calibration import REFERENCE_HZ
from model import isf, noise, trim

ROOT               = Path(__file__).resolve().parents[1]
BAND_HZ            = (1e4, 25e6)
POINTS_PER_DECADE  = 40
REFERENCE_FLOOR    = -150        # dBc/Hz
BOLTZMANN          = 1.380649e-23
NODES              = len(isf.NODES)
FREQUENCY_MATCH    = 0.05        # run frequency against N x 50 MHz
GAIN_MATCH         = (0.7, 1.4)  # ISF gain over measured gain
TOP_DEVICES        = 3
REPLACED_SHARE     = 0.01        # jitter power that a device with a replaced part may carry

SOURCES = ("ring", "v2i", "bias", "pump", "r1", "reference")
TRANSFERS = {
    "oscillator":    "free-running oscillator phase to output phase, rad/rad (high-pass)",
    "vctrl_current": "current into vctrl to output phase, rad/A",
    "r1_voltage":    "voltage in series with R1 to output phase, rad/V",
    "reference":     "reference phase to output phase, rad/rad",
}


class JitterError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# spectra and integration
# -----------------------------------------------------------------------------

def frequency_grid(band=BAND_HZ, per_decade=POINTS_PER_DECADE):
    low, high = band
    count = max(2, int(math.ceil(math.log10(high / low) * per_decade)) + 1)
    return np.geomspace(low, high, count)


def spectrum(frequency, density, name="density"):
    """FREQUENCY and DENSITY as checked arrays of one spectrum."""
    frequency = measure.rising_times(frequency, "frequency")
    density = np.asarray(density, dtype=float)
    if density.shape != frequency.shape:
        raise ValueError(f"{name} must match the frequency points")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError(f"{name} must be finite and not negative")
    if frequency[0] <= 0:
        raise ValueError("frequencies must be positive")
    return frequency, density


def integrate(frequency, density):
    """Area under a density taken as a power law between its points.

    The rule is exact for a flat density, for 1/f^2 and for any other power,
    so a coarse grid loses nothing on the slopes that phase noise has.
    """
    frequency, density = spectrum(frequency, density)
    f1, f2 = frequency[:-1], frequency[1:]
    s1, s2 = density[:-1], density[1:]
    area = 0.5 * (s1 + s2) * (f2 - f1)
    power = (s1 > 0) & (s2 > 0)
    slope = np.zeros_like(f1)
    slope[power] = np.log(s2[power] / s1[power]) / np.log(f2[power] / f1[power])
    general = power & (np.abs(slope + 1) > 1e-9)
    inverse = power & ~general
    area[general] = s1[general] * f1[general] / (slope[general] + 1) * (
        (f2[general] / f1[general]) ** (slope[general] + 1) - 1)
    area[inverse] = s1[inverse] * f1[inverse] * np.log(f2[inverse] / f1[inverse])
    return float(np.sum(area))


def rms_jitter_s(frequency, phase_density, carrier_hz, band=BAND_HZ):
    """RMS jitter from a one-sided phase noise density in rad^2/Hz over BAND."""
    frequency, phase_density = spectrum(frequency, phase_density, "phase noise")
    carrier_hz = measure.positive_number(carrier_hz, "carrier frequency")
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum does not cover {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return math.sqrt(integrate(frequency[inside], phase_density[inside])) / (2 * math.pi * carrier_hz)


def quadrature(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("quadrature needs finite values of zero or more")
    return float(np.sqrt(np.sum(values ** 2)))


def largest(shares):
    """Name and value of the largest of SHARES, a mapping of name to value."""
    if not shares:
        raise ValueError("no shares to compare")
    for name, value in shares.items():
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"share {name} is not a finite value of zero or more")
    name = max(shares, key=lambda key: shares[key])
    return name, shares[name]


def power_law(frequency, points, values):
    """VALUES at POINTS carried onto FREQUENCY in log-log, straight beyond the ends."""
    frequency = np.asarray(frequency, dtype=float)
    points, values = spectrum(points, values, "sampled density")
    if np.all(values == 0):
        return np.zeros_like(frequency)
    if np.any(values <= 0):
        return np.interp(frequency, points, values)
    x, y = np.log(points), np.log(values)
    result = np.interp(np.log(frequency), x, y)
    below, above = frequency < points[0], frequency > points[-1]
    if points.size >= 2:
        low_slope = (y[1] - y[0]) / (x[1] - x[0])
        high_slope = (y[-1] - y[-2]) / (x[-1] - x[-2])
        result[below] = y[0] + low_slope * (np.log(frequency[below]) - x[0])
        result[above] = y[-1] + high_slope * (np.log(frequency[above]) - x[-1])
    return np.exp(result)


def response(system, frequency):
    """|H|^2 of a python-control system, or of a function of frequency in Hz."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency
    if isinstance(system, control.LTI):
        if system.ninputs != 1 or system.noutputs != 1:
            raise ValueError("a transfer function must have one input and one output")
        point = np.exp(1j * omega * system.dt) if control.isdtime(system, strict=True) else 1j * omega
        value = np.asarray(system(point), dtype=complex).reshape(frequency.shape)
    elif callable(system):
        value = np.asarray(system(frequency), dtype=complex).reshape(frequency.shape)
    else:
        raise TypeError("a transfer must be a python-control system or a function of frequency")
    magnitude = np.abs(value) ** 2
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("a transfer function is not finite inside the band")
    return magnitude


def oscillator_phase(frequency, fractional_density, carrier_hz):
    """Free-running phase noise, rad^2/Hz, from fractional frequency noise, 1/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    return (carrier_hz / frequency) ** 2 * np.asarray(fractional_density, dtype=float)


def dbc(phase_density):
    """Single-sideband phase noise in dBc/Hz from a one-sided density in rad^2/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(phase_density, dtype=float) / 2, 1e-300))


# -----------------------------------------------------------------------------
# the ring: ISF with device noise
# -----------------------------------------------------------------------------

def ring_white(isf_values, white, nodes=NODES):
    """Fractional frequency density of white device noise, per device, 1/Hz.

    ISF_VALUES is the timing shift per charge (s/C) at each phase, WHITE the
    current density into the node (A^2/Hz) at each phase and device.
    """
    h = np.asarray(isf_values, dtype=float)
    white = np.asarray(white, dtype=float).reshape(h.size, -1)
    return nodes * np.mean(h[:, None] ** 2 * white, axis=0)


def ring_flicker(isf_values, flicker, nodes=NODES):
    """Fractional frequency density of flicker at the frequency it was read, per device.

    A device's flicker keeps its sign through the cycle and its size follows
    the bias, so it reaches the phase through the ISF's mean weighted by the
    root of its density (the DC term of the effective ISF).
    """
    h = np.asarray(isf_values, dtype=float)
    flicker = np.asarray(flicker, dtype=float).reshape(h.size, -1)
    if np.any(flicker < 0):
        raise ValueError("a flicker density reads negative")
    return nodes * np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2


def ring_spectrum(frequency, white, flicker, slope, f_flicker=noise.FLICKER_LOW):
    """Per-device fractional frequency density, shape (devices, frequencies)."""
    frequency = np.asarray(frequency, dtype=float)
    slope = np.asarray(slope, dtype=float)
    return (np.asarray(white, dtype=float)[:, None]
            + np.asarray(flicker, dtype=float)[:, None] * (frequency[None, :] / f_flicker) ** -slope[:, None])


def device_label(path):
    """Instance path of a device without the kit's model name."""
    parts = path.split(".")
    return ".".join(parts[:-1]) if len(parts) > 1 and "sky130" in parts[-1] else path


# -----------------------------------------------------------------------------
# bands that calibration can leave at the target
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class BandPoint:
    band:          int
    vctrl:         float
    pump_code:     int
    transfers:     dict
    gain_hz_per_v: float = None
    chosen:        bool = False


def window_points(parameters, n_div):
    """Trim points of every band that locks at N x 50 MHz between the low and high taps.

    A search count one off leaves calibration in the neighbouring band, and
    the trim keeps any band whose taps bracket the target, so the loop can
    run in each of them. A band there whose trim fails has no operating
    point, and fails the estimate.
    """
    low, high = parameters.taps["low"], parameters.taps["high"]
    points = [point for point in trim.trim_points(parameters, n_div) if low <= point.vctrl <= high]
    if not points:
        raise JitterError(f"no band locks at {n_div} x 50 MHz between the low tap ({low:.3f} V) "
                          f"and the high tap ({high:.3f} V)")
    for point in points:
        if point.code is None:
            raise JitterError(f"band {point.band} locks at {point.vctrl:.3f} V between the taps, "
                              f"and its trim fails ({point.error})")
    return points


# -----------------------------------------------------------------------------
# ring runs of every band
# -----------------------------------------------------------------------------

class CpuLog:
    """CPU seconds of the simulator runs, by stage."""

    def __init__(self):
        self.seconds = {}

    @contextmanager
    def count(self, key):
        start = spice.cpu_seconds()
        try:
            yield
        finally:
            self.seconds[key] = self.seconds.get(key, 0.0) + spice.cpu_seconds() - start

    @property
    def total(self):
        return sum(self.seconds.values())


def measure_rings(points, carrier_hz, vdd, cpu):
    """ISF from the unkicked and kicked runs, with the frozen ring's noise and gains, by band.

    Each band's free and kicked runs restart from the state in which its
    settling runs left the ring, so they are identical up to the first
    kick. The first settling run of every band goes in one deck, as do
    the frozen rings. The bands' free runs go side by side, one ngspice
    thread each, and so do their kicked runs.
    """
    period = 1 / carrier_hz
    max_step = period / isf.STEPS_PER_CYCLE
    grid = (np.arange(isf.KICKS) + 0.5) / isf.KICKS
    with cpu.count("settling"):
        settlings = isf.settle_rings([(point.band, point.vctrl) for point in points], period, vdd)

    # unkicked runs
    stops = [isf.run_length(settling.period) for settling in settlings]
    with cpu.count("free"), ThreadPoolExecutor(max_workers=len(points)) as pool:
        frees = [pool.submit(isf.oscillator_deck, point.band, point.vctrl, stop, max_step,
                             f"jitter_free_b{point.band}", settling.state)
                 for point, settling, stop in zip(points, settlings, stops)]
        frees = [job.result() for job in frees]
    runs = {}
    for point, settling, stop, free in zip(points, settlings, stops, frees):
        band = point.band
        level = float(np.mean(free["v(vddr)"])) / 2
        rising = measure.crossings(free["time"], free["v(p0)"], level, minimum=3)
        steady, change = isf.settled(rising, windows=None)
        if not steady:
            raise JitterError(f"band {band}: the restarted ring's mean period changes {change * 100:.2g} % "
                              f"from one {isf.WINDOW}-cycle window to the next, so it is not running steadily")
        running = measure.frequency_hz(rising)
        if abs(running / carrier_hz - 1) > FREQUENCY_MATCH:
            raise JitterError(f"the ring runs at {running / 1e6:.1f} MHz at band {band}, "
                              f"vctrl {point.vctrl:.3f} V, not near {carrier_hz / 1e6:.0f} MHz")
        volts = np.array([isf.folded_cycle(free["time"], free[f"v({node})"], rising, grid)
                          for node in isf.NODES]).T
        vbn = float(np.mean(isf.folded_cycle(free["time"], free["v(vbn)"], rising, grid)))
        vbp = float(np.mean(isf.folded_cycle(free["time"], free["v(vbp)"], rising, grid)))
        runs[band] = dict(free=free, level=level, rising=rising, running=running, change=change,
                          volts=volts, vbn=vbn, vbp=vbp, stop=stop, settling=settling)

    with cpu.count("frozen"):
        frozen = noise.frozen_rings([noise.HeldPoint(band, run["volts"], run["vbn"], run["vbp"], run["running"])
                                     for band, run in runs.items()], vdd)

    # kicked runs
    kicks = []
    for point, held in zip(points, frozen):
        run = runs[point.band]
        swing = float(np.ptp(run["volts"][:, 0]))
        charge = isf.KICK_SHARE * float(np.mean(held.capacitance)) * swing
        kicks.append((swing, charge, isf.kick_times(run["rising"], grid, isf.LEAD * period)))
    with cpu.count("kicked"), ThreadPoolExecutor(max_workers=len(points)) as pool:
        jobs = [pool.submit(isf.oscillator_deck, point.band, point.vctrl, runs[point.band]["stop"], max_step,
                            f"jitter_kicked_b{point.band}", runs[point.band]["settling"].state, times, charge)
                for point, (swing, charge, times) in zip(points, kicks)]
        kicked_runs = [job.result() for job in jobs]

    rings = {}
    for point, held, (swing, charge, times), kicked in zip(points, frozen, kicks, kicked_runs):
        band, run = point.band, runs[point.band]
        delays = isf.kick_delays(isf.crossing_trains(run["free"], run["level"]),
                                 isf.crossing_trains(kicked, run["level"]), times, 1 / run["running"])
        kicked_rising = measure.crossings(kicked["time"], kicked["v(p0)"], run["level"], minimum=3)
        phases = isf.kick_phases(kicked_rising, times, 1 / run["running"])
        values = isf.periodic_resample(phases, delays / charge, grid)
        rings[band] = dict(running=run["running"], frozen=held, isf=values, charge=charge, swing=swing,
                           settling=run["settling"], change=run["change"])
    return rings


def gate_weights(ring):
    """Fractional frequency change per volt on vbn and on vbp, from the ISF and the held ring's gains."""
    frozen, h = ring["frozen"], ring["isf"]
    return (-NODES * float(np.mean(h * frozen.gain_vbn)), -NODES * float(np.mean(h * frozen.gain_vbp)))


def output_noise(frequency, carrier_hz, fractional, current, r1_ohm, temperature_k, transfers):
    """One-sided output phase noise by source, rad^2/Hz.

    FRACTIONAL maps ring, v2i and bias to fractional frequency densities of
    the oscillator (1/Hz). CURRENT maps pump and bias to current densities
    into vctrl (A^2/Hz). Bias noise reaches the ring and the pump by paths
    too unlike to correlate, so they add in power.
    """
    oscillator = response(transfers["oscillator"], frequency)
    into_vctrl = response(transfers["vctrl_current"], frequency)
    output = {name: oscillator * oscillator_phase(frequency, fractional[name], carrier_hz)
              for name in ("ring", "v2i", "bias")}
    output["bias"] = output["bias"] + into_vctrl * current["bias"]
    output["pump"] = into_vctrl * current["pump"]
    output["r1"] = response(transfers["r1_voltage"], frequency) * 4 * BOLTZMANN * temperature_k * r1_ohm
    output["reference"] = response(transfers["reference"], frequency) * 2 * 10 ** (REFERENCE_FLOOR / 10)
    return output


def jitter_shares(frequency, output, carrier_hz):
    """Each source's rms jitter in ps, and their sum in quadrature."""
    shares = {name: rms_jitter_s(frequency, output[name], carrier_hz) * 1e12 for name in SOURCES}
    return shares, quadrature(shares.values())


def pump_current(pump, frequency, reset_s):
    """Mean current density into vctrl of the pump and of the bias behind it, A^2/Hz.

    Both sources are on for the reset pulse alone, so white noise passes
    for that share of each cycle and flicker as its mean.
    """
    duty = reset_s * REFERENCE_HZ
    current = {}
    for name, block in (("pump", "xpump"), ("bias", "xbias")):
        paths = pump.blocks(block)
        white = sum((pump.white[p] for p in paths), np.zeros_like(pump.total))
        slow = sum((pump.flicker[p] for p in paths), np.zeros_like(pump.total))
        current[name] = power_law(frequency, pump.frequency, duty * white + duty ** 2 * slow)
    return current


def device_jitter(frequency, densities, oscillator, carrier_hz):
    """Jitter in ps that each device's fractional frequency density alone would give."""
    return {label: rms_jitter_s(frequency, oscillator * oscillator_phase(frequency, density, carrier_hz),
                                carrier_hz) * 1e12 for label, density in densities.items()}


def pump_device_jitter(frequency, pump, reset_s, into_vctrl, carrier_hz):
    """Jitter in ps that each device of the pump run alone would give."""
    duty = reset_s * REFERENCE_HZ
    return {device_label(path): rms_jitter_s(
                frequency, into_vctrl * power_law(frequency, pump.frequency,
                                                  duty * pump.white[path] + duty ** 2 * pump.flicker[path]),
                carrier_hz) * 1e12
            for path in pump.blocks("xpump") + pump.blocks("xbias")}


def judge_replaced(replaced, device_ps, total_ps, limit=REPLACED_SHARE):
    """Notes on the devices whose channel noise was replaced, each with its share of the jitter.

    REPLACED maps device paths to noise.Replacement, DEVICE_PS device
    labels to the jitter in ps that each alone gives. A device that
    carries more than LIMIT of the jitter's power fails, because the figure
    would then rest on the replacement.
    """
    notes = []
    for path, replacement in replaced.items():
        label = device_label(path)
        if label not in device_ps:
            raise JitterError(f"{label}: a noise part was replaced, and the device has no jitter share")
        share = (device_ps[label] / total_ps) ** 2
        if not share <= limit:
            raise JitterError(f"{label}: the kit's channel noise was replaced, and the device carries "
                              f"{share * 100:.2g} % of the jitter's power, more than the {limit * 100:g} % "
                              f"that a replaced part may carry")
        low, high = replacement.gds
        gds = f"{low:.3g} S" if math.isclose(low, high, rel_tol=0.05) else f"{low:.3g} to {high:.3g} S"
        notes.append(f"The kit gives {label} a negative or NaN channel noise while it is fully on "
                     f"(|vds| at most {replacement.vds * 1e3:.1f} mV), so its white noise is taken as "
                     f"4kT gds with gds {gds}. It carries {share * 100:.2g} % of the jitter's power, "
                     f"within the {limit * 100:g} % that a replaced part may carry.")
    return notes


@dataclass
class Estimate:
    point:    BandPoint
    figures:  dict
    notes:    list      # the band's operating point, ISF and gain
    devices:  list      # the sources by device
    replaced: list      # a note on each device whose channel noise was replaced
    leader:   str
    spectra:  dict = field(default_factory=dict)


def band_estimate(point, ring, gates, pump, r1_ohm, reset_s, n_div, temperature):
    """Random jitter of one band from its runs, in ps rms from 10 kHz to 25 MHz, by source.

    POINT gives the band, lock vctrl and pump code with the loop's transfers
    there (each name of TRANSFERS, a python-control system or a function of
    frequency in Hz) and the measured oscillator gain, which the ISF must
    reproduce. RING, GATES and PUMP are the band's runs, R1_OHM the
    measured filter resistor and RESET_S the PFD's reset pulse. The
    figures are jitter_ps and jitter_<source>_ps for each of SOURCES.
    """
    transfers = point.transfers
    missing = [name for name in TRANSFERS if name not in transfers]
    if missing:
        raise JitterError(f"no transfer function for {', '.join(missing)}")
    carrier = n_div * REFERENCE_HZ
    frozen, h = ring["frozen"], ring["isf"]
    isf_gain = gates.gain * ring["running"]
    if point.gain_hz_per_v is not None:
        ratio = isf_gain / measure.positive_number(point.gain_hz_per_v, "oscillator gain")
        if not GAIN_MATCH[0] <= ratio <= GAIN_MATCH[1]:
            raise JitterError(f"band {point.band}: the ISF gives an oscillator gain of {isf_gain / 1e6:.0f} "
                              f"MHz/V against {point.gain_hz_per_v / 1e6:.0f} MHz/V measured")

    # sources through the loop
    frequency = frequency_grid()
    ring_devices = ring_spectrum(frequency, ring_white(h, frozen.white),
                                 ring_flicker(h, frozen.flicker), frozen.slope)
    gate_devices = {device_label(path): power_law(frequency, gates.noise.frequency,
                                                  gates.noise.white[path] + gates.noise.flicker[path])
                    for path in gates.noise.blocks("xv2i") + gates.noise.blocks("xbias")}
    fractional = {
        "ring": ring_devices.sum(axis=0),
        "v2i": power_law(frequency, gates.noise.frequency, gates.noise.block_power("xv2i")),
        "bias": power_law(frequency, gates.noise.frequency, gates.noise.block_power("xbias")),
    }
    output = output_noise(frequency, carrier, fractional, pump_current(pump, frequency, reset_s),
                          r1_ohm, temperature, transfers)
    shares, total = jitter_shares(frequency, output, carrier)
    figures = {"jitter_ps": total}
    figures.update({f"jitter_{name}_ps": shares[name] for name in SOURCES})

    # what the figures rest on
    oscillator = response(transfers["oscillator"], frequency)
    ring_share = device_jitter(frequency, {device_label(path): ring_devices[index]
                                           for index, path in enumerate(frozen.devices)}, oscillator, carrier)
    gate_share = device_jitter(frequency, gate_devices, oscillator, carrier)
    white_ps = device_jitter(frequency, {"white": ring_white(h, frozen.white).sum() * np.ones_like(frequency)},
                             oscillator, carrier)["white"]
    q_max = float(np.mean(frozen.capacitance)) * ring["swing"]
    gamma = -2 * math.pi * ring["running"] * q_max * h
    pump_share = pump_device_jitter(frequency, pump, reset_s, response(transfers["vctrl_current"], frequency),
                                    carrier)
    replaced = (judge_replaced(frozen.replaced, ring_share, total)
                + judge_replaced(gates.noise.replaced, gate_share, total)
                + judge_replaced(pump.replaced, pump_share, total))
    leader, _ = largest(shares)
    settling = ring["settling"]
    picked = ", the band that calibration picks" if point.chosen else ""
    notes = [
        f"Band {point.band}{picked}: vctrl {point.vctrl:.3f} V, pump code {point.pump_code}.",
        f"The ring settled {settling.cycles} cycles after its enable, in {settling.runs} run(s) at "
        f"{isf.SETTLE_STEPS} steps a cycle, when its mean period changed at most "
        f"{settling.change * 100:.2g} % from one {isf.WINDOW}-cycle window to the next over the last "
        f"{isf.SETTLED_WINDOWS} windows. The ISF runs restart from that state at {isf.STEPS_PER_CYCLE} "
        f"steps a cycle, and there the change is at most {ring['change'] * 100:.2g} %.",
        f"Ring ISF from {isf.KICKS} kicks of {ring['charge'] * 1e15:.2f} fC ({isf.KICK_SHARE * 100:.1f} % of "
        f"the node's charge swing) into p0 at {ring['running'] / 1e6:.1f} MHz, read against an unkicked "
        f"run. Gamma_rms {np.sqrt(np.mean(gamma ** 2)):.3f}, Gamma_dc {np.mean(gamma):+.4f}.",
        f"Oscillator gain from the ISF and the V-to-I {isf_gain / 1e6:.0f} MHz/V"
        + (f", measured {point.gain_hz_per_v / 1e6:.0f} MHz/V." if point.gain_hz_per_v is not None else "."),
        f"Largest source: {leader}.",
    ]
    devices = [
        f"Ring devices: {white_ps:.2f} ps of the ring's {shares['ring']:.2f} ps is white. "
        f"Largest: {top_names(ring_share)}.",
        f"V-to-I and bias through the ring's gate lines. Largest: {top_names(gate_share)}.",
        f"Pump and replica amplifier. Largest: {top_names(pump_share)}.",
    ]
    spectra = {
        "frequency_hz": frequency.tolist(),
        "output_dbc": {name: dbc(output[name]).tolist() for name in SOURCES},
        "total_dbc": dbc(sum(output.values())).tolist(),
        "free_running_dbc": dbc(oscillator_phase(frequency, sum(fractional.values()), carrier)).tolist(),
    }
    return Estimate(point, figures, notes, devices, replaced, leader, spectra)


def worst(estimates):
    """The estimate with the most jitter; the first of equals."""
    if not estimates:
        raise JitterError("no band was estimated")
    for estimate in estimates:
        value = estimate.figures.get("jitter_ps")
        if value is None or not (math.isfinite(value) and value >= 0):
            raise JitterError(f"band {estimate.point.band}: jitter_ps is not a finite value of zero or more")
    return max(estimates, key=lambda estimate: estimate.figures["jitter_ps"])


@dataclass
class BandsEstimate:
    estimates: list
    worst:     Estimate
    notes:     list
    cpu:       CpuLog


def estimate_bands(points, r1_ohm, reset_s, n_div=16, run=None):
    """Random jitter at N x 50 MHz in each band of POINTS, a BandPoint each.

    The runs that serve every band go in one deck each: the first settling
    run, the frozen rings, the gate lines and the pump. RUN names the run
    for the plot.
    """
    if not points:
        raise JitterError("no band to estimate")
    bands = [point.band for point in points]
    if len(set(bands)) != len(bands):
        raise JitterError(f"a band is listed twice in {bands}")
    r1_ohm = measure.positive_number(r1_ohm, "R1")
    reset_s = measure.positive_number(reset_s, "reset pulse")
    carrier = n_div * REFERENCE_HZ
    temperature = noise.temperature_k()
    vdd = supply_volts()
    cpu, started = CpuLog(), time.time()

    rings = measure_rings(points, carrier, vdd, cpu)
    with cpu.count("gates"):
        gates = noise.gate_noise([(point.band, point.vctrl, *gate_weights(rings[point.band])) for point in points],
                                 vdd)
    with cpu.count("pump"):
        pumps = noise.pump_noise([(point.pump_code, point.vctrl) for point in points], vdd)
    estimates = [band_estimate(point, rings[point.band], gate, pump, r1_ohm, reset_s, n_div, temperature)
                 for point, gate, pump in zip(points, gates, pumps)]
    highest = worst(estimates)

    notes = [
        f"Jitter estimate at N = {n_div} ({carrier / 1e6:.0f} MHz) in {join(bands)}, every band that "
        f"locks there between the low and high taps, each at its lock vctrl with the pump code of its "
        f"trim. ngspice has no periodic noise analysis, so every jitter figure here is an estimate from "
        f"simulated sensitivities and device noise, not a simulated jitter.",
        f"Ring ISF from kicks into p0, the other seven nodes taken as p0 shifted by their phase. Ring "
        f"devices from .noise with the ring held at {isf.KICKS} points of its cycle, white noise at the "
        f"oscillator frequency and flicker through the ISF's DC term. V-to-I and bias from .noise "
        f"through the ring's gate lines. Pump and replica amplifier from .noise with both sources on for "
        f"the reset pulse's share of the cycle ({reset_s * REFERENCE_HZ * 100:.2f} %). R1 of "
        f"{r1_ohm / 1e3:.1f} kOhm as 4kTR at {temperature - 273.15:.0f} C. Reference at a "
        f"{REFERENCE_FLOOR} dBc/Hz floor. Divider and PFD device noise are not included.",
        cost_note(cpu, bands),
    ]
    result = BandsEstimate(estimates, highest, notes, cpu)
    for estimate in estimates:
        write_spectra(estimate, f"jitter_phase_noise_b{estimate.point.band}.json", n_div, run, started)
    write_spectra(highest, "jitter_phase_noise.json", n_div, run, started)
    return result


def join(bands):
    names = [str(band) for band in bands]
    return f"band {names[0]}" if len(names) == 1 else "bands " + ", ".join(names[:-1]) + " and " + names[-1]


def cost_note(cpu, bands):
    """CPU of the jitter runs, by stage."""
    free, kicked = cpu.seconds.get("free", 0.0), cpu.seconds.get("kicked", 0.0)
    stages = ", ".join(f"{name} {cpu.seconds.get(name, 0.0) / 60:.2f}"
                       for name in ("settling", "frozen", "gates", "pump"))
    return (f"The jitter runs took {cpu.total / 60:.2f} CPU min, {cpu.total / 60 / len(bands):.2f} a band. "
            f"The bands' free runs, side by side, took {free / 60:.2f} and their kicked runs "
            f"{kicked / 60:.2f}, and the decks that serve every band {(cpu.total - free - kicked) / 60:.2f} "
            f"({stages}).")


def supply_volts():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise JitterError("SIGNOFF_VDD is not set to a number, so the bench did not come through signoff") from None


def top_names(shares, count=TOP_DEVICES):
    ranked = sorted(shares, key=lambda name: shares[name], reverse=True)[:count]
    return ", ".join(f"{name} ({shares[name]:.2f} ps)" for name in ranked)


def write_spectra(estimate, file_name, n_div, run, started):
    """Spectra and figures of one band's estimate beside the run, for the plot."""
    _, _, run_dir = spice.corner()
    run_dir = Path(run_dir).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", run_dir.name)
    if run is None:
        try:
            folder = run_dir.relative_to(ROOT)
        except ValueError:
            folder = run_dir.name
        run = f"{run_dir.parent.name} bench at {corner}, {folder}"
    point = estimate.point
    content = dict(corner=corner, run=run, started=time.strftime("%Y-%m-%d %H:%M", time.gmtime(started)),
                   band=point.band, vctrl=point.vctrl, pump_code=point.pump_code, n_div=n_div,
                   figures=estimate.figures, notes=estimate.notes + estimate.devices + estimate.replaced,
                   **estimate.spectra)
    (run_dir / file_name).write_text(json.dumps(content, indent=1))


def report(result):
    """Print every band as the model bench does, notes as comments, then the worst band by device."""
    for line in result.notes[:2]:
        print(f"# {line}", flush=True)
    for estimate in result.estimates:
        for line in estimate.notes:
            print(f"# {line}", flush=True)
        for name, value in estimate.figures.items():
            spice.figure(name, value)
    highest = result.worst
    print(f"# Worst band: {highest.point.band}, {highest.figures['jitter_ps']:.2f} ps, "
          f"largest source {highest.leader}. Its sources by device:", flush=True)
    for line in highest.devices:
        print(f"# {line}", flush=True)
    replaced = [(estimate.point.band, line) for estimate in result.estimates for line in estimate.replaced]
    for band, line in replaced:
        print(f"# Band {band}: {line}", flush=True)
    if not replaced:
        print("# No noise part of a counted device reads negative or NaN in any band.", flush=True)
    for line in result.notes[2:]:
        print(f"# {line}", flush=True)
