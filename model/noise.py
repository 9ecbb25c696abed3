# -----------------------------------------------------------------------------
# noise.py    device noise of the ring, V-to-I, bias and pump from .noise
# -----------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from alfa_lanes import ring_bench, spice

NODES          = [f"p{k}" for k in range(8)]
FLICKER_LOW    = 1e4      # Hz, the two points that give each flicker slope
FLICKER_HIGH   = 1e6
GAIN_FREQUENCY = 1e4      # Hz, transconductances at the held nodes
CAP_FREQUENCY  = 1e8      # Hz, node capacitance
SWEEP          = (1e4, 3e7, 10)    # start, stop, points a decade
SUM_TOLERANCE  = 0.02
BOLTZMANN      = 1.380649e-23

# kit channel noise that reads negative
CHANNEL        = "id"     # the channel's thermal part
FLICKER        = "1overf"
FULLY_ON       = 0.1      # |vds| over vdsat at most

DEVICE = re.compile(r"^onoise[._](?P<kind>[a-z]+)\.(?P<path>.+)$")


class NoiseError(spice.SimulationError):
    pass


@dataclass
class Replacement:
    gds: tuple              # S, least and most over the operating points
    vds: float              # V, largest |vds|


@dataclass
class DeviceNoise:
    frequency: np.ndarray   # Hz
    total: np.ndarray       # output power density, unit^2/Hz
    white: dict             # device path -> power density without its flicker part
    flicker: dict           # device path -> flicker power density
    faulty: dict            # device path -> names of its parts that read negative or NaN
    parts: dict = field(default_factory=dict)       # faulty device path -> part name -> root density
    instances: dict = field(default_factory=dict)   # device path -> simulator instance name
    replaced: dict = field(default_factory=dict)    # device path -> Replacement

    def blocks(self, name, flicker_only=False):
        """Device paths that lie inside top-level instance NAME, every one of them sound.

        With FLICKER_ONLY the caller reads flicker alone, so only a faulty
        flicker part fails.
        """
        paths = [path for path in self.white if path.split(".")[0] == name.lower()]
        bad = sorted(path for path in paths if path in self.faulty
                     and (not flicker_only or FLICKER in self.faulty[path]))
        if bad:
            raise NoiseError(f"{', '.join(bad)}: a noise part reads negative or NaN")
        return paths

    def block_power(self, name):
        paths = self.blocks(name)
        return sum((self.white[p] + self.flicker[p] for p in paths), np.zeros_like(self.total))


# -----------------------------------------------------------------------------
# reading ngspice noise plots
# -----------------------------------------------------------------------------

def read_table(path, parts_may_fail=False):
    """Header names and rows of a wrdata file, of which one row is enough.

    ngspice prints the root of a negative density as NaN, so with
    PARTS_MAY_FAIL a NaN is read and left for the caller to judge.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no noise file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise NoiseError(f"{path}: empty noise file")
    header = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise NoiseError(f"{path}: line {number} holds {len(fields)} values under {len(header)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}: line {number} is not numbers") from None
    if not rows:
        raise NoiseError(f"{path}: no data rows")
    data = np.array(rows)
    if np.any(np.isinf(data)) or (np.any(np.isnan(data)) and not parts_may_fail):
        raise NoiseError(f"{path}: a value reads NaN or infinity")
    return header, data


def part_name(device, name):
    """Part of a device's noise that vector NAME holds, or None if it is another device's."""
    if name.startswith(device) and len(name) > len(device) and name[len(device)] in "._":
        return name[len(device) + 1:]
    return None


def owners(names):
    """Each vector of NAMES that is a part, under the names that it is a part of.

    Same as asking part_name of every pair, read from the prefixes of each name.
    """
    known, parts = set(names), {}
    for name in names:
        for cut, letter in enumerate(name):
            if letter in "._" and name[:cut] in known:
                parts.setdefault(name[:cut], []).append(name)
    return parts


def read_noise(path):
    """Per-device noise of a density plot, split into white and flicker power.

    ngspice writes each density as a root, unit/sqrt(Hz). A device's own
    vector is its total, and vectors named after it with a suffix are its
    parts, of which the one ending in 1overf is flicker. A part that reads
    negative or NaN marks its device faulty, which fails only a caller that
    counts that device, unless the device is repaired (repair_channels).
    The kit gives a fully-on device with no drain voltage a negative
    thermal density at some corners, and the bench's own drivers and loads
    sit in that state.
    """
    header, data = read_table(path, parts_may_fail=True)
    if header[0] != "frequency" or "onoise_spectrum" not in header:
        raise NoiseError(f"{path}: not a noise density plot")
    column = {name: data[:, index] for index, name in enumerate(header)}
    frequency = column["frequency"]

    names = [n for n in column if n.startswith("onoise") and n != "onoise_spectrum"]
    owned = owners(names)
    is_part = {part for group in owned.values() for part in group}
    totals = [n for n in names if n not in is_part]
    if not totals:
        raise NoiseError(f"{path}: no device contributions (the noise command needs its summary count)")
    for name in ["frequency", "onoise_spectrum"] + totals:
        if not np.all(np.isfinite(column[name])) or np.any(column[name] < 0):
            raise NoiseError(f"{path}: {name} reads negative or NaN")

    white, flicker, faulty, parts, instances = {}, {}, {}, {}, {}
    for name in totals:
        match = DEVICE.match(name)
        if not match:
            raise NoiseError(f"{path}: cannot read the device of {name}")
        device = match["path"]
        instances[device] = f"{match['kind']}.{device}"
        own = {part_name(name, n): column[n] for n in owned.get(name, ())}
        bad = {part for part, value in own.items() if np.any(~np.isfinite(value) | (value < 0))}
        total = column[name] ** 2
        slow = sum((np.nan_to_num(value) ** 2 for part, value in own.items() if part.endswith(FLICKER)),
                   np.zeros_like(total))
        if bad:
            faulty[device] = bad
            parts[device] = own
            flicker[device] = slow
        else:
            flicker[device] = np.minimum(slow, total)
        white[device] = total - flicker[device]

    output = column["onoise_spectrum"] ** 2
    summed = sum(white.values()) + sum(flicker.values())
    if np.any(np.abs(summed - output) > SUM_TOLERANCE * output + 1e-60):
        raise NoiseError(f"{path}: the devices do not add up to the total noise")
    return DeviceNoise(frequency, output, white, flicker, faulty, parts, instances)


def read_response(path):
    """Complex value of one AC vector written by wrdata: frequency, real, imaginary."""
    header, data = read_table(path)
    if len(header) != 3 or header[0] != "frequency":
        raise NoiseError(f"{path}: not one complex AC vector")
    return data[:, 1] + 1j * data[:, 2]


def flicker_slope(low, high, f_low=FLICKER_LOW, f_high=FLICKER_HIGH):
    """Exponent g of a density that goes as 1/f^g through LOW at F_LOW and HIGH at F_HIGH.

    A device that reaches the output through a capacitor gives a negative g.
    """
    if not (low > 0 and high > 0 and f_high > f_low > 0):
        raise NoiseError("a flicker slope needs two positive densities at rising frequencies")
    return math.log(low / high) / math.log(f_high / f_low)


# -----------------------------------------------------------------------------
# channel noise that the kit gives negative
# -----------------------------------------------------------------------------

def temperature_k():
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise NoiseError("SIGNOFF_TEMP is not set to a number, so the bench did not come through signoff") from None


def netlist_lines(text):
    """Element and control lines of a netlist in lower case, continuations joined."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """Ports and element lines of each .subckt in LINES."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def device_terminals(path, top, library):
    """Drain and source nets of device PATH, named as the simulator flattens them.

    TOP is the bench's own netlist and LIBRARY the cells' netlist. The walk
    stops at an M element or at an instance of a cell that neither holds,
    which is a kit device with its drain, gate, source and bulk in order.
    """
    cells = subcircuits(netlist_lines(library) + netlist_lines(top))
    elements = [line for line in netlist_lines(top) if not line.startswith(".")]
    names, prefix = {}, ""

    def net(node):
        return "0" if node in ("0", "gnd") else names.get(node, prefix + node)

    for step in path.lower().split("."):
        line = next((line for line in elements if line.split()[0] == step), None)
        if line is None:
            raise NoiseError(f"{path}: no element {step} in the netlist")
        words = [w for w in line.split() if "=" not in w]
        if step.startswith("m") or (step.startswith("x") and words[-1] not in cells):
            if len(words) < 6:
                raise NoiseError(f"{path}: {step} is not a transistor")
            return net(words[1]), net(words[3])
        if not step.startswith("x"):
            raise NoiseError(f"{path}: {step} is not a transistor")
        ports, elements = cells[words[-1]]
        if len(ports) != len(words) - 2:
            raise NoiseError(f"{path}: {step} does not match the ports of {words[-1]}")
        names = {port: net(node) for port, node in zip(ports, words[1:-1])}
        prefix += step + "."
    raise NoiseError(f"{path}: the path ends above a device")


def fully_on(vds, vdsat, share=FULLY_ON):
    """Whether a device sits deep in triode, where its channel noise is 4kT gds."""
    return math.isfinite(vds) and math.isfinite(vdsat) and vdsat != 0 and abs(vds) <= share * abs(vdsat)


def bounded_white(parts, bound):
    """White power of a device with 4kT gds |H|^2 in place of its channel part.

    PARTS maps each part's name to its root density as read and BOUND is
    the replacement at the output (unit^2/Hz), at the same points. Only
    the channel part may be faulty.
    """
    bad = sorted(name for name, value in parts.items()
                 if np.any(~np.isfinite(np.asarray(value, dtype=float)) | (np.asarray(value, dtype=float) < 0)))
    if bad != [CHANNEL]:
        raise NoiseError(f"parts {', '.join(bad)} read negative or NaN, and only the channel part "
                         f"{CHANNEL} of a fully-on device has a bound")
    bound = np.asarray(bound, dtype=float)
    if any(np.shape(value) != bound.shape for value in parts.values()):
        raise NoiseError("the bound must match the noise run's points")
    if not np.all(np.isfinite(bound)) or np.any(bound < 0):
        raise NoiseError("the bound must be finite and not negative")
    return bound + sum((np.asarray(value, dtype=float) ** 2 for name, value in parts.items()
                        if name not in (CHANNEL, FLICKER)), np.zeros_like(bound))


def repair_channels(name, body, cases, blocks, analysis, output, quiet=()):
    """Put 4kT gds in place of a faulty channel part in every table of CASES.

    CASES pairs the control lines that set up an operating point with the
    noise table read there. Each faulty device in BLOCKS gets an AC
    current source from drain to source, and ANALYSIS, an AC command with
    the noise run's points, gives its transfer to OUTPUT. QUIET silences
    the AC drive that the noise run needed. Returns a Replacement for each
    device, by path. Whether the device matters is judged on the jitter.
    """
    faulty = sorted({path for _, table in cases for path in table.faulty if path.split(".")[0] in blocks})
    if not faulty:
        return {}
    _, netlist, run_dir = spice.corner()
    library = Path(netlist).read_text()
    instances = {path: next(t.instances[path] for _, t in cases if path in t.instances) for path in faulty}
    sources = ""
    for index, path in enumerate(faulty):
        drain, source = device_terminals(path, body, library)
        sources += f"Ibound{index} {drain} {source} dc 0 ac 0\n"

    steps = list(quiet)
    for point, (setup, _) in enumerate(cases):
        steps += list(setup) + ["op"]
        for index, path in enumerate(faulty):
            device = instances[path]
            steps += [f"let {key}_{index} = @{device}[{key}]" for key in ("gds", "vds", "vdsat")]
        steps.append(f"wrdata {name}_{point}_op.txt " + " ".join(
            f"{key}_{index}" for index in range(len(faulty)) for key in ("gds", "vds", "vdsat")))
        for index in range(len(faulty)):
            steps += [f"alter ibound{index} ac=1", analysis,
                      f"wrdata {name}_{point}_{index}.txt {output}", f"alter ibound{index} ac=0"]
        steps.append("destroy all")
    spice.run(name, body + "\n" + sources + """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + "\n".join(steps) + "\n.endc\n", includes=ring_bench.INCLUDES)

    kelvin = temperature_k()
    seen = {}
    for point, (_, table) in enumerate(cases):
        header, values = read_table(run_dir / f"{name}_{point}_op.txt")
        operating = dict(zip(header, values[0]))
        for index, path in enumerate(faulty):
            if path not in table.faulty:
                continue
            try:
                gds, vds, vdsat = (operating[f"{key}_{index}"] for key in ("gds", "vds", "vdsat"))
            except KeyError:
                raise NoiseError(f"{path}: the operating point lacks gds, vds or vdsat") from None
            if not gds > 0:
                raise NoiseError(f"{path}: gds reads {gds:g} S")
            if not fully_on(vds, vdsat):
                raise NoiseError(f"{path}: a noise part reads negative or NaN with vds {vds * 1e3:.0f} mV "
                                 f"against vdsat {vdsat * 1e3:.0f} mV, which is not the fully-on case")
            header, values = read_table(run_dir / f"{name}_{point}_{index}.txt")
            if len(header) != 3 or values.shape[0] != table.frequency.size or not np.allclose(
                    values[:, 0], table.frequency, rtol=1e-6):
                raise NoiseError(f"{path}: the transfer is not read at the noise run's frequencies")
            transfer = values[:, 1] ** 2 + values[:, 2] ** 2
            try:
                table.white[path] = bounded_white(table.parts[path], 4 * BOLTZMANN * kelvin * gds * transfer)
            except NoiseError as failure:
                raise NoiseError(f"{path}: {failure}") from None
            del table.faulty[path]
            known = seen.get(path, Replacement((gds, gds), abs(vds)))
            seen[path] = Replacement((min(known.gds[0], gds), max(known.gds[1], gds)), max(known.vds, abs(vds)))
    return seen


# -----------------------------------------------------------------------------
# the ring frozen at points of its cycle
# -----------------------------------------------------------------------------

@dataclass
class FrozenRing:
    capacitance: np.ndarray     # F, p0 against every held node, per phase
    gain_vbn: np.ndarray        # A/V, vbn to the current into p0, per phase
    gain_vbp: np.ndarray        # A/V, vbp to the current into p0, per phase
    white: np.ndarray           # A^2/Hz into p0, per phase and device, at the oscillator frequency
    flicker: np.ndarray         # A^2/Hz into p0, per phase and device, at FLICKER_LOW
    slope: np.ndarray           # flicker exponent per device
    devices: list
    replaced: dict = field(default_factory=dict)


def logic_inputs(band, enable="{vdd}"):
    """Ring enable and band code through kit inverters."""
    text = f"Ven_src en_src 0 {enable}\n" + ring_bench.driver("en_src", "en")
    for bit in range(3):
        level = "{vdd}" if band >> bit & 1 else "0"
        text += f"Vb{bit}_src b{bit}_src 0 {level}\n" + ring_bench.driver(f"b{bit}_src", f"b{bit}")
    return text


def held_ring(band, volts, vbn, vbp):
    """Ring with its eight nodes and both gate lines held by sources, p0 loaded by both its buffers."""
    text = "Vdd  vdd  0  {vdd}\n" + logic_inputs(band)
    # vbn carries the AC drive that .noise needs as its input
    text += f"Vvbn vbn 0 dc {vbn:.6f} ac 1\nVvbp vbp 0 dc {vbp:.6f} ac 0\n"
    for node, value in zip(NODES, volts):
        text += f"V{node} {node} 0 dc {value:.6f} ac 0\n"
    text += ("Xring  vdd 0 en vbp vbn b0 b1 b2 " + " ".join(NODES) + "  ring\n"
             "Xbuf0  vdd 0 p0 p4 out0  phase_buffer\n"
             "Xsam0  vdd 0 out0  sampler_load\n"
             "Xdum0  vdd 0 out0  clock_dummy\n"
             "Xbuf4  vdd 0 p4 p0 out4  phase_buffer\n"
             "Xsam4  vdd 0 out4  sampler_load\n"
             "Xdum4  vdd 0 out4  clock_dummy\n"
             "Hsense sense 0 Vp0 1\n")
    return text


@dataclass
class HeldPoint:
    band:      int
    volts:     np.ndarray       # V, eight node voltages for each phase, shape (phases, 8)
    vbn:       float            # V
    vbp:       float            # V
    frequency: float            # Hz, the oscillator's


def frozen_rings(points, vdd, name="jitter_frozen"):
    """Noise, gate transconductance and capacitance at p0, each ring held at each phase.

    POINTS lists a HeldPoint for each band, and every point goes in one
    deck. White noise is read at the oscillator's frequency, because the
    band switches reach p0 through their capacitors, and flicker at two
    low frequencies. Only the ring's own devices count as its noise.
    Returns a FrozenRing for each point.
    """
    if not points:
        raise ValueError("no ring to hold")
    for point in points:
        point.volts = np.asarray(point.volts, dtype=float)
        if point.volts.ndim != 2 or point.volts.shape[1] != len(NODES):
            raise ValueError("volts must hold eight node voltages a phase")

    # A noise run over two points leaves its integrated plot current, so
    # the densities are read one plot back.
    setups, steps = [], []
    for point in points:
        band_setup = [f"alter vb{bit}_src dc={vdd if point.band >> bit & 1 else 0:g}" for bit in range(3)]
        band_setup += [f"alter vvbn dc={point.vbn:.6f}", f"alter vvbp dc={point.vbp:.6f}"]
        setups.append([band_setup + [f"alter v{node} dc={value:.6f}" for node, value in zip(NODES, phase)]
                       for phase in point.volts])
        for index, setup in enumerate(setups[-1]):
            stem = f"{name}_b{point.band}_{index}"
            steps += setup
            steps += [f"noise v(sense) vvbn lin 1 {point.frequency:.6g} {point.frequency:.6g} 1",
                      f"wrdata {stem}_white.txt all",
                      f"noise v(sense) vvbn lin 2 {FLICKER_LOW:g} {FLICKER_HIGH:g} 1",
                      "setplot previous",
                      f"wrdata {stem}_flicker.txt all"]
            steps += [f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
                      f"wrdata {stem}_vbn.txt i(vp0)",
                      "alter vvbn ac=0",
                      "alter vvbp ac=1",
                      f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
                      f"wrdata {stem}_vbp.txt i(vp0)",
                      "alter vvbp ac=0",
                      "alter vp0 ac=1",
                      f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                      f"wrdata {stem}_cap.txt i(vp0)",
                      "alter vp0 ac=0",
                      "alter vvbn ac=1",
                      "destroy all"]
    first = points[0]
    circuit = held_ring(first.band, first.volts[0], first.vbn, first.vbp)
    spice.run(name, circuit + control(steps), includes=ring_bench.INCLUDES)
    _, _, run_dir = spice.corner()
    return [read_frozen(run_dir, f"{name}_b{point.band}", point, circuit, setup)
            for point, setup in zip(points, setups)]


def control(steps):
    return """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + "\n".join(steps) + "\n.endc\n"


def read_frozen(run_dir, stem, point, circuit, setups):
    """FrozenRing of one point from its files, any faulty channel part replaced."""
    phases = point.volts.shape[0]

    # white noise with any faulty channel part replaced
    whites = [read_noise(run_dir / f"{stem}_{index}_white.txt") for index in range(phases)]
    replaced = repair_channels(f"{stem}_bound", circuit, list(zip(setups, whites)), ["xring"],
                               f"ac lin 1 {point.frequency:.6g} {point.frequency:.6g}", "v(sense)",
                               quiet=["alter vvbn ac=0"])

    capacitance, gain_vbn, gain_vbp, white, low, high = [], [], [], [], [], []
    devices = None
    for index in range(phases):
        slow = read_noise(run_dir / f"{stem}_{index}_flicker.txt")
        if not np.allclose(slow.frequency, [FLICKER_LOW, FLICKER_HIGH], rtol=1e-6):
            raise NoiseError(f"{stem}_{index}_flicker.txt: not read at {FLICKER_LOW:g} and {FLICKER_HIGH:g} Hz")
        ring = sorted(whites[index].blocks("xring"))
        if not ring:
            raise NoiseError("no noise from the ring's devices")
        if devices is None:
            devices = ring
        if sorted(slow.blocks("xring", flicker_only=True)) != devices:
            raise NoiseError("the ring's devices change between runs")
        white.append([whites[index].white[d][0] for d in devices])
        low.append([slow.flicker[d][0] for d in devices])
        high.append([slow.flicker[d][1] for d in devices])
        gain_vbn.append(read_response(run_dir / f"{stem}_{index}_vbn.txt")[0].real)
        gain_vbp.append(read_response(run_dir / f"{stem}_{index}_vbp.txt")[0].real)
        admittance = -read_response(run_dir / f"{stem}_{index}_cap.txt")[0]
        capacitance.append(admittance.imag / (2 * math.pi * CAP_FREQUENCY))

    # a device with no flicker keeps a nominal slope, which multiplies zero
    low, high = np.array(low), np.array(high)
    slope = [flicker_slope(a, b) if a > 0 and b > 0 else 1.0
             for a, b in zip(low.mean(axis=0), high.mean(axis=0))]
    capacitance = np.array(capacitance)
    if np.any(capacitance <= 0):
        raise NoiseError("p0 reads a capacitance of zero or less")
    return FrozenRing(capacitance, np.array(gain_vbn), np.array(gain_vbp), np.array(white),
                      low, np.array(slope), devices, replaced)


# -----------------------------------------------------------------------------
# V-to-I and bias into the ring's gates
# -----------------------------------------------------------------------------

@dataclass
class GateNoise:
    noise: DeviceNoise          # fractional frequency noise, 1/Hz
    gain: float                 # fractional frequency per volt of vctrl


def sweep_command(output, source):
    start, stop, points = SWEEP
    return f"noise {output} {source} dec {points} {start:g} {stop:g} 1"


def sweep_transfer():
    """AC command on the points of sweep_command."""
    start, stop, points = SWEEP
    return f"ac dec {points} {start:g} {stop:g}"


def gate_noise(points, vdd, name="jitter_gates"):
    """Fractional frequency noise from the devices that drive vbn and vbp, at each point.

    POINTS lists (band, vctrl, weight_vbn, weight_vbp), and every point
    goes in one deck. The ring is disabled, so that the bias and V-to-I
    settle to a plain operating point while its gates still load vbn and
    vbp. The weights are the ring's fractional frequency change per volt
    on each gate line, from its ISF, and noiseless controlled sources add
    them up. Returns a GateNoise for each point.
    """
    if not points:
        raise ValueError("no gate lines to run")
    band, vctrl, weight_vbn, weight_vbp = points[0]
    circuit = ring_bench.oscillator(vctrl, band, "{vdd}", "0") + f"""
* fractional frequency from the gate lines
Eyn   yn  0   vbn 0  {weight_vbn:.6e}
Ey    y   yn  vbp 0  {weight_vbp:.6e}
"""
    setups, steps = [], []
    for band, vctrl, weight_vbn, weight_vbp in points:
        setups.append([f"alter vb{bit} dc={vdd if band >> bit & 1 else 0:g}" for bit in range(3)]
                      + [f"alter vctrl dc={vctrl:.10g}", f"alter eyn gain={weight_vbn:.6e}",
                         f"alter ey gain={weight_vbp:.6e}"])
        steps += setups[-1] + ["alter vctrl ac=1",
                               sweep_command("v(y)", "vctrl"),
                               "setplot previous",
                               f"wrdata {name}_b{band}_noise.txt all",
                               f"ac lin 1 {GAIN_FREQUENCY:g} {GAIN_FREQUENCY:g}",
                               f"wrdata {name}_b{band}_gain.txt v(y)",
                               "alter vctrl ac=0",
                               "destroy all"]
    spice.run(name, circuit + control(steps), includes=ring_bench.INCLUDES)
    _, _, run_dir = spice.corner()
    gates = []
    for (band, *_), setup in zip(points, setups):
        table = read_noise(run_dir / f"{name}_b{band}_noise.txt")
        table.replaced = repair_channels(f"{name}_bound_b{band}", circuit, [(setup, table)], ["xv2i", "xbias"],
                                         sweep_transfer(), "v(y)")
        gates.append(GateNoise(table, read_response(run_dir / f"{name}_b{band}_gain.txt")[0].real))
    return gates


# -----------------------------------------------------------------------------
# charge pump at the lock point
# -----------------------------------------------------------------------------

def pump_noise(points, vdd, name="jitter_pump"):
    """Output current noise of the pump with both sources on, vctrl held, at each point.

    POINTS lists (code, vctrl), and every point goes in one deck. The bias
    feeds the pump and its replica amplifier, and its other outputs go to
    diode loads. Returns a DeviceNoise for each point.
    """
    if not points:
        raise ValueError("no pump point to run")
    code, vctrl = points[0]
    text = "Vdd  vdd  0  {vdd}\n"
    levels = {"en": 1, "up": 1, "upb": 0, "dn": 1, "dnb": 0}
    levels.update({f"c{bit}": code >> bit & 1 for bit in range(3)})
    for node, bit in levels.items():
        text += f"V{node}_src {node}_src 0 {'{vdd}' if bit else '0'}\n" + ring_bench.driver(f"{node}_src", node)
    circuit = text + f"""
Xbias  vdd 0 en ib_pump ib_amp ib_v2i ib_force vtap_lo vtap_mid vtap_hi  bias
XLV    ib_v2i   ib_v2i   vdd vdd  sky130_fd_pr__pfet_01v8  w=2 l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
XLF    ib_force ib_force vdd vdd  sky130_fd_pr__pfet_01v8  w=2 l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpump  vdd 0 en ib_pump ib_amp up upb dn dnb c0 c1 c2 vctrl  charge_pump

* lock point
Vhold  vctrl 0 dc {vctrl:.6f} ac 1
Hsense sense 0 Vhold 1
"""
    setups, steps = [], []
    for index, (code, vctrl) in enumerate(points):
        setups.append([f"alter vc{bit}_src dc={vdd if code >> bit & 1 else 0:g}" for bit in range(3)]
                      + [f"alter vhold dc={vctrl:.6f}"])
        steps += setups[-1] + [sweep_command("v(sense)", "vhold"),
                               "setplot previous",
                               f"wrdata {name}_{index}_noise.txt all",
                               "destroy all"]
    spice.run(name, circuit + control(steps), includes=ring_bench.INCLUDES)
    _, _, run_dir = spice.corner()
    tables = []
    for index, setup in enumerate(setups):
        table = read_noise(run_dir / f"{name}_{index}_noise.txt")
        table.replaced = repair_channels(f"{name}_bound_{index}", circuit, [(setup, table)], ["xpump", "xbias"],
                                         sweep_transfer(), "v(sense)", quiet=["alter vhold ac=0"])
        tables.append(table)
    return tables
