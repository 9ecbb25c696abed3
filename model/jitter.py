# -----------------------------------------------------------------------------
# jitter.py    random jitter estimate from the ISF and .noise
# -----------------------------------------------------------------------------

import json
import math
import os
import time
from dataclasses import dataclass, field
from pathlib import Path

import control
import numpy as np

from alfa_lanes import measure, spice
from alfa_lanes.calibration import REFERENCE_HZ
from model import isf, noise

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
# estimate at one corner
# -----------------------------------------------------------------------------

@dataclass
class Estimate:
    figures: dict
    notes: list
    spectra: dict = field(default_factory=dict)
    cpu_s: float = 0.0


def measure_ring(band, vctrl, carrier_hz):
    """ISF from the unkicked and kicked runs, with the frozen ring's noise and gains.

    Both runs restart from the state in which the settling runs left the
    ring, so they are identical up to the first kick.
    """
    period = 1 / carrier_hz
    settling = isf.settle_ring(band, vctrl, period)
    max_step = period / isf.STEPS_PER_CYCLE
    stop = isf.run_length(settling.period)
    free = isf.oscillator_deck(band, vctrl, stop, max_step, "jitter_free", settling.state)
    level = float(np.mean(free["v(vddr)"])) / 2
    rising = measure.crossings(free["time"], free["v(p0)"], level, minimum=3)
    steady, change = isf.settled(rising, windows=None)
    if not steady:
        raise JitterError(f"the restarted ring's mean period changes {change * 100:.2g} % from one "
                          f"{isf.WINDOW}-cycle window to the next, so it is not running steadily")
    running = measure.frequency_hz(rising)
    if abs(running / carrier_hz - 1) > FREQUENCY_MATCH:
        raise JitterError(f"the ring runs at {running / 1e6:.1f} MHz at band {band}, "
                          f"vctrl {vctrl:.3f} V, not near {carrier_hz / 1e6:.0f} MHz")

    grid = (np.arange(isf.KICKS) + 0.5) / isf.KICKS
    volts = np.array([isf.folded_cycle(free["time"], free[f"v({node})"], rising, grid)
                      for node in isf.NODES]).T
    vbn = float(np.mean(isf.folded_cycle(free["time"], free["v(vbn)"], rising, grid)))
    vbp = float(np.mean(isf.folded_cycle(free["time"], free["v(vbp)"], rising, grid)))
    frozen = noise.frozen_ring(band, volts, vbn, vbp, running)

    swing = float(np.ptp(volts[:, 0]))
    charge = isf.KICK_SHARE * float(np.mean(frozen.capacitance)) * swing
    times = isf.kick_times(rising, grid, isf.LEAD * period)
    kicked = isf.oscillator_deck(band, vctrl, stop, max_step, "jitter_kicked", settling.state, times, charge)
    delays = isf.kick_delays(isf.crossing_trains(free, level), isf.crossing_trains(kicked, level),
                             times, 1 / running)
    kicked_rising = measure.crossings(kicked["time"], kicked["v(p0)"], level, minimum=3)
    phases = isf.kick_phases(kicked_rising, times, 1 / running)
    values = isf.periodic_resample(phases, delays / charge, grid)
    return dict(running=running, frozen=frozen, isf=values, charge=charge, swing=swing,
                settling=settling, change=change)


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


def estimate(band, vctrl, pump_code, transfers, r1_ohm, reset_s, n_div=16,
             gain_hz_per_v=None, run=None):
    """Random jitter at N x 50 MHz, in ps rms from 10 kHz to 25 MHz, by source.

    BAND, VCTRL and PUMP_CODE are the trimmed operating point that the
    calibration rules give at this corner. TRANSFERS maps each name of
    TRANSFERS to a python-control system (or a function of frequency in Hz)
    of the loop at that point. R1_OHM is the measured filter resistor,
    RESET_S the PFD's reset pulse, GAIN_HZ_PER_V the measured oscillator gain
    at the lock point, which the ISF must reproduce. RUN names the run for
    the plot. The figures are jitter_ps and jitter_<source>_ps for each of
    SOURCES.
    """
    missing = [name for name in TRANSFERS if name not in transfers]
    if missing:
        raise JitterError(f"no transfer function for {', '.join(missing)}")
    r1_ohm = measure.positive_number(r1_ohm, "R1")
    reset_s = measure.positive_number(reset_s, "reset pulse")
    carrier = n_div * REFERENCE_HZ
    temperature = noise.temperature_k()
    cpu_start, started = spice.cpu_seconds(), time.time()

    # ring, its gate lines and the pump
    ring = measure_ring(band, vctrl, carrier)
    frozen, h = ring["frozen"], ring["isf"]
    weight_vbn = -NODES * float(np.mean(h * frozen.gain_vbn))
    weight_vbp = -NODES * float(np.mean(h * frozen.gain_vbp))
    gates = noise.gate_noise(band, vctrl, weight_vbn, weight_vbp)
    isf_gain = gates.gain * ring["running"]
    if gain_hz_per_v is not None:
        ratio = isf_gain / measure.positive_number(gain_hz_per_v, "oscillator gain")
        if not GAIN_MATCH[0] <= ratio <= GAIN_MATCH[1]:
            raise JitterError(f"the ISF gives an oscillator gain of {isf_gain / 1e6:.0f} MHz/V "
                              f"against {gain_hz_per_v / 1e6:.0f} MHz/V measured")
    pump = noise.pump_noise(pump_code, vctrl)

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
    cpu = spice.cpu_seconds() - cpu_start
    notes = [
        f"Jitter estimate at N = {n_div} ({carrier / 1e6:.0f} MHz), band {band}, vctrl {vctrl:.3f} V, "
        f"pump code {pump_code}. ngspice has no periodic noise analysis, so every jitter figure here "
        f"is an estimate from simulated sensitivities and device noise, not a simulated jitter.",
        f"The ring settled {settling.cycles} cycles after its enable, in {settling.runs} run(s) at "
        f"{isf.SETTLE_STEPS} steps a cycle, when its mean period changed at most "
        f"{settling.change * 100:.2g} % from one {isf.WINDOW}-cycle window to the next over the last "
        f"{isf.SETTLED_WINDOWS} windows. The ISF runs restart from that state at {isf.STEPS_PER_CYCLE} "
        f"steps a cycle, and there the change is at most {ring['change'] * 100:.2g} %.",
        f"Ring ISF from {isf.KICKS} kicks of {ring['charge'] * 1e15:.2f} fC ({isf.KICK_SHARE * 100:.1f} % of "
        f"the node's charge swing) into p0 at {ring['running'] / 1e6:.1f} MHz, read against an unkicked "
        f"run. The other seven nodes are taken as p0 shifted by their phase. "
        f"Gamma_rms {np.sqrt(np.mean(gamma ** 2)):.3f}, Gamma_dc {np.mean(gamma):+.4f}.",
        f"Oscillator gain from the ISF and the V-to-I {isf_gain / 1e6:.0f} MHz/V"
        + (f", measured {gain_hz_per_v / 1e6:.0f} MHz/V." if gain_hz_per_v is not None else "."),
        f"Ring devices from .noise with the ring held at {isf.KICKS} points of its cycle, white noise at "
        f"the oscillator frequency and flicker through the ISF's DC term. {white_ps:.2f} ps of the "
        f"ring's {shares['ring']:.2f} ps is white. Largest: {top_names(ring_share)}.",
        f"V-to-I and bias from .noise through the ring's gate lines. Largest: {top_names(gate_share)}.",
        f"Pump and replica amplifier from .noise with both sources on for the reset pulse's share of "
        f"the cycle ({reset_s * REFERENCE_HZ * 100:.2f} %). R1 of {r1_ohm / 1e3:.1f} kOhm as 4kTR at "
        f"{temperature - 273.15:.0f} C. Reference at a {REFERENCE_FLOOR} dBc/Hz floor. Divider and "
        f"PFD device noise are not included.",
    ]
    notes += replaced or ["No noise part of a counted device reads negative or NaN."]
    notes.append(f"Largest source: {leader}. The jitter runs took {cpu / 60:.2f} CPU min.")

    spectra = {
        "frequency_hz": frequency.tolist(),
        "output_dbc": {name: dbc(output[name]).tolist() for name in SOURCES},
        "total_dbc": dbc(sum(output.values())).tolist(),
        "free_running_dbc": dbc(oscillator_phase(frequency, sum(fractional.values()), carrier)).tolist(),
    }
    result = Estimate(figures, notes, spectra, cpu)
    write_spectra(result, band, vctrl, pump_code, n_div, run, started)
    return result


def top_names(shares, count=TOP_DEVICES):
    ranked = sorted(shares, key=lambda name: shares[name], reverse=True)[:count]
    return ", ".join(f"{name} ({shares[name]:.2f} ps)" for name in ranked)


def write_spectra(result, band, vctrl, pump_code, n_div, run, started):
    """Spectra and figures of one estimate beside the run, for the plot."""
    _, _, run_dir = spice.corner()
    run_dir = Path(run_dir).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", run_dir.name)
    if run is None:
        try:
            folder = run_dir.relative_to(ROOT)
        except ValueError:
            folder = run_dir.name
        run = f"{run_dir.parent.name} bench at {corner}, {folder}"
    content = dict(corner=corner, run=run, started=time.strftime("%Y-%m-%d %H:%M", time.gmtime(started)),
                   band=band, vctrl=vctrl, pump_code=pump_code, n_div=n_div,
                   figures=result.figures, notes=result.notes, **result.spectra)
    (run_dir / "jitter_phase_noise.json").write_text(json.dumps(content, indent=1))


def report(result):
    """Print an estimate as the model bench does: notes as comments, then the figures."""
    for line in result.notes:
        print(f"# {line}", flush=True)
    for name, value in result.figures.items():
        spice.figure(name, value)
