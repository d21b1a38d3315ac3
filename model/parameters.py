"""Parameters of the real-number model from transistor runs at one corner, written to parameters.txt."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.stimulus import pwl, stimulus  # noqa: E402
from measure.stage_ramp import COLUMNS as CONVERSION_COLUMNS  # noqa: E402
from measure.stage_ramp import PN_WEIGHT, decisions, evaluate  # noqa: E402
from measure.transfer import MeasurementError, fitted_gain, ideal_residue, read_records  # noqa: E402

DECKS = ROOT / "model" / "decks"
STAGE = ROOT / "cells" / "stage.spice"
KIT_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

PLATES = ("cs", "cf", "csh", "pn", "pnw")
OUTPUT_POINTS = np.linspace(-0.4, 0.4, 9)
# The .noise sweeps run from 1 kHz, below which a record of the model sees noise as a slow offset, to
# 10 GHz: the top plates open over about 0.1 ns and the next stage samples through its own switch, so
# neither holds noise above that. What lies above is mostly the induced gate noise of the input pair.
NOISE_LOW_HZ = 1e3
NOISE_HIGH_HZ = 1e10
BOLTZMANN = 1.380649e-23
COMPARATORS = ("m3", "m1", "p1", "p3")
NOMINAL_FRACTIONS = (-0.75, -0.25, 0.25, 0.75)

# Whole-stage run: two warm-up conversions, then the ends of regions 2 and 4 with the PN sign that
# drives the residue outward, alternating halves so that the previous code swings.
GAIN_WARM_UP = [(0.0, 1), (0.0, -1)]
GAIN_POINTS = [(0.365, 1), (-0.365, -1), (0.135, -1), (-0.135, 1)]

# Threshold search: +-8 mV around each nominal threshold halved to 0.25 mV, widened once to +-64 mV
# when a search ends at a bound it never left.
SEARCH_INNER = 0.008
SEARCH_OUTER = 0.064
SEARCH_RESOLUTION = 0.0003
# The first bracket is centred on the nominal threshold moved out by the plate switches' pedestal, 3.6% of
# the level at typ (2.5 to 4.6% over the corners); centred on the nominal one, most searches widened.
SEARCH_CENTRE = 1.036


class ParameterError(RuntimeError):
    pass


# CAPACITANCE
def plate_capacitances(rows):
    """Per-side plate capacitances in the differential half circuit, in F.

    rows maps each driven plate (cs_p, cs_n, ...) to its capacitance to sump and to sumn in fF. Each side
    counts its own plate less the other side's, because the two plates of a group move in opposite
    directions.
    """
    values = {}
    for plate in PLATES:
        try:
            own_p, cross_n = rows[f"{plate}_p"]
            cross_p, own_n = rows[f"{plate}_n"]
        except KeyError as error:
            raise MeasurementError(f"no capacitance for plate {error}") from error
        side_p = (own_p - cross_p) * 1e-15
        side_n = (own_n - cross_n) * 1e-15
        if not (side_p > 0 and side_n > 0):
            raise MeasurementError(f"{plate}: capacitances {side_p:.4g} F and {side_n:.4g} F are not positive")
        values[f"{plate}_p"] = side_p
        values[f"{plate}_n"] = side_n
    return values


def summing_capacitances(plates, total_p_ff, total_n_ff):
    """Cp of each side: the whole summing-node capacitance of the half circuit less the plates."""
    values = {}
    for side, total in (("p", total_p_ff), ("n", total_n_ff)):
        rest = total * 1e-15 - sum(plates[f"{plate}_{side}"] for plate in PLATES)
        if not rest > 0:
            raise MeasurementError(f"summing node {side}: total {total} fF leaves no parasitic capacitance")
        values[f"cp_{side}"] = rest
    return values


def read_capacitance(path):
    """The driven-plate rows and the differential summing-node row of capacitance.txt."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    rows, totals, operating = {}, None, None
    for fields in lines:
        if fields[0] == "operating_point":
            operating = dict(zip(fields[1::2], (float(value) for value in fields[2::2])))
        elif fields[0] == "drive":
            continue
        elif len(fields) == 3:
            try:
                values = (float(fields[1]), float(fields[2]))
            except ValueError as error:
                raise MeasurementError(f"{path}: not numeric: {fields}") from error
            if not all(math.isfinite(value) for value in values):
                raise MeasurementError(f"{path}: not finite: {fields}")
            if fields[0] == "summing_differential":
                totals = values
            else:
                rows[fields[0]] = values
        else:
            raise MeasurementError(f"{path}: unexpected line {fields}")
    if totals is None or operating is None:
        raise MeasurementError(f"{path}: the summing-node row or the operating point is missing")
    return rows, totals, operating


# OTA GAIN
def ota_gain(input_dm, output_dm, points=OUTPUT_POINTS):
    """Offset, and the gain A of the OTA at the given differential outputs, from a DC sweep of its input.

    The summing node drives the output on its own side inverted, so A is taken as in Vx = -Vres / A. The
    secant gain -V / (Vx(V) - Vx(0)) is the A of Vres = a [...], counted from the output zero, so it
    leaves out the offset Vx(0). The incremental gain -dV/dVx is given beside it. At an output of zero
    the secant gain is the incremental one.
    """
    input_dm = np.asarray(input_dm, dtype=float)
    output_dm = np.asarray(output_dm, dtype=float)
    if input_dm.shape != output_dm.shape or input_dm.size < 20:
        raise MeasurementError("the gain sweep needs at least 20 paired points")
    if not (np.all(np.isfinite(input_dm)) and np.all(np.isfinite(output_dm))):
        raise MeasurementError("the gain sweep holds values that are not finite")
    order = np.argsort(output_dm)
    output_sorted, input_sorted = output_dm[order], input_dm[order]
    if np.any(np.diff(output_sorted) <= 0) or np.any(np.diff(input_sorted) >= 0):
        raise MeasurementError("the gain sweep is not monotonic and inverting")
    if output_sorted[0] > points[0] or output_sorted[-1] < points[-1]:
        raise MeasurementError(
            f"the sweep reached {output_sorted[0]:.3f} to {output_sorted[-1]:.3f} V, not {points[0]} to {points[-1]} V")
    offset = float(np.interp(0.0, output_sorted, input_sorted))
    incremental = -np.interp(points, output_sorted, np.gradient(output_sorted, input_sorted))
    secant = np.empty(len(points))
    for index, point in enumerate(points):
        if point == 0:
            secant[index] = incremental[index]
        else:
            secant[index] = -point / (float(np.interp(point, output_sorted, input_sorted)) - offset)
    return offset, secant, incremental


def read_sweep(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no data")
    header = lines[0]
    if len(header) != len(names) + 1 or header[1:] != list(names):
        raise MeasurementError(f"{path} has columns {header}, expected a scale and {list(names)}")
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path} is not numeric") from error
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} has ragged or non-finite rows")
    return data


# NOISE
def read_raw(path):
    """Names and values of an ASCII rawfile from ngspice's write, one real plot."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    fields = {}
    for index, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            fields[line] = index
        elif "Variables:" not in fields and ":" in line:
            key, _, value = line.partition(":")
            fields[key] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = fields["Variables:"]
        values = fields["Values:"]
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path} is not an ngspice rawfile") from error
    if "complex" in fields.get("Flags", ""):
        raise MeasurementError(f"{path} holds complex data")
    names = [line.split("\t")[2] for line in lines[start + 1:start + 1 + count] if line.count("\t") >= 3]
    tokens = " ".join(lines[values + 1:]).split()
    if len(names) != count or len(tokens) != points * (count + 1):
        raise MeasurementError(f"{path} holds {len(names)} names and {len(tokens)} values for {count} vectors of {points} points")
    try:
        data = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasurementError(f"{path} holds values that are not numbers") from error
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")
    return names, data


def band_power(frequency, power_density, low, high):
    """Integral of a power density (V^2/Hz) from low to high, taken as a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    power_density = np.asarray(power_density, dtype=float)
    if frequency.shape != power_density.shape or frequency.size < 2:
        raise MeasurementError("the noise spectrum needs at least two paired points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(power_density < 0):
        raise MeasurementError("the noise spectrum needs rising positive frequencies and densities of zero or more")
    if not (frequency[0] <= low * (1 + 1e-9) and frequency[-1] >= high * (1 - 1e-9) and low < high):
        raise MeasurementError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    total = 0.0
    for f0, f1, p0, p1 in zip(frequency[:-1], frequency[1:], power_density[:-1], power_density[1:]):
        start, stop = max(f0, low), min(f1, high)
        if stop <= start:
            continue
        if p0 > 0 and p1 > 0:
            exponent = math.log(p1 / p0) / math.log(f1 / f0)
            level = p0 / f0 ** exponent
            if abs(exponent + 1) < 1e-9:
                total += level * math.log(stop / start)
            else:
                total += level / (exponent + 1) * (stop ** (exponent + 1) - start ** (exponent + 1))
        else:
            slope = (p1 - p0) / (f1 - f0)
            total += (p0 + slope * (0.5 * (start + stop) - f0)) * (stop - start)
    return total


def noise_shares(names, data, total_name, excluded_instances=(), excluded_sources=()):
    """Power densities of the output noise that is counted and that is left out, and the counted share of each device.

    names are ngspice's noise vectors, the frequency first: the total density total_name, and for every
    device onoise_<device> and one onoise_<device>_<source> for each of its sources (names may repeat),
    all in V/sqrt(Hz). A device's total is the root sum of squares of its sources. A source is left out
    when its device's top-level instance is in excluded_instances or its name ends in one of
    excluded_sources.
    """
    if not names or names[0] != "frequency" or total_name not in names:
        raise MeasurementError(f"the noise data needs the frequency first and the total {total_name}")
    vectors = [(index, name) for index, name in enumerate(names) if name.startswith("onoise_") and name != total_name]
    labels = {name for _, name in vectors}
    devices = sorted({name[:cut] for name in labels for cut in range(len(name)) if name[cut] == "_" and name[:cut] in labels})
    if not devices:
        raise MeasurementError("the noise data holds no device contributions; the sweep needs its summary count")
    device_set = set(devices)
    power = data ** 2
    counted = np.zeros(data.shape[0])
    left_out = np.zeros(data.shape[0])
    device_power = {device: np.zeros(data.shape[0]) for device in devices}
    source_power = {device: np.zeros(data.shape[0]) for device in devices}
    shares = {}
    for index, name in vectors:
        if name in device_set:
            device_power[name] += power[:, index]
            continue
        owners = [name[:cut] for cut in range(len(name)) if name[cut] == "_" and name[:cut] in device_set]
        if not owners:
            raise MeasurementError(f"the noise vector {name} belongs to no device")
        device = max(owners, key=len)
        source_power[device] += power[:, index]
        path = device[len("onoise_"):].split(".")
        top = path[1] if path[0] == "n" and len(path) > 2 else path[0]
        label = ".".join(path[1:-1]) if path[0] == "n" and len(path) > 2 else ".".join(path)
        if top in excluded_instances or name.endswith(tuple(excluded_sources)):
            left_out += power[:, index]
        else:
            counted += power[:, index]
            shares[label] = shares.get(label, 0) + power[:, index]
    for device in devices:
        if not np.allclose(source_power[device], device_power[device], rtol=1e-3, atol=1e-40):
            raise MeasurementError(f"the sources of {device} do not add up to its total")
    total = data[:, names.index(total_name)] ** 2
    if not np.allclose(counted + left_out, total, rtol=1e-3, atol=1e-40):
        raise MeasurementError("the device contributions do not add up to the total noise")
    return counted, left_out, shares


# THRESHOLD SEARCH
class ThresholdSearch:
    """Bisection of one comparator's threshold from its decisions, high meaning the input was above it."""

    def __init__(self, nominal, inner=SEARCH_INNER, outer=SEARCH_OUTER, resolution=SEARCH_RESOLUTION, centre=None):
        self.nominal = nominal
        self.outer = outer
        self.resolution = resolution
        centre = nominal if centre is None else centre
        self.lower = centre - inner
        self.upper = centre + inner
        self.lower_moved = False
        self.upper_moved = False
        self.widened = False
        self.failed = None

    @property
    def searching(self):
        return self.failed is None and not self.done

    @property
    def done(self):
        return self.upper - self.lower < self.resolution and self.lower_moved and self.upper_moved

    def level(self):
        return 0.5 * (self.lower + self.upper)

    def record(self, high):
        middle = self.level()
        if high:
            self.upper = middle
            self.upper_moved = True
        else:
            self.lower = middle
            self.lower_moved = True
        if self.upper - self.lower < self.resolution and not (self.lower_moved and self.upper_moved):
            if self.widened:
                self.failed = f"the threshold near {self.nominal:+.4f} V lies outside +-{self.outer * 1e3:g} mV"
                return
            self.widened = True
            if not self.lower_moved:
                self.lower = self.nominal - self.outer
            if not self.upper_moved:
                self.upper = self.nominal + self.outer

    def threshold(self):
        if self.failed:
            raise MeasurementError(self.failed)
        if not self.done:
            raise MeasurementError(f"the search near {self.nominal:+.4f} V has not ended")
        return self.level()


def decision(high_level, low_level, vdd):
    """True for a comparator that decided high; both outputs set, both clear or either between 20% and 80% of vdd fail."""
    if any(0.2 * vdd <= level <= 0.8 * vdd for level in (high_level, low_level)):
        raise MeasurementError(f"undecided comparator: outputs {high_level:.3f} V and {low_level:.3f} V")
    high = high_level > 0.8 * vdd
    if high == (low_level > 0.8 * vdd):
        raise MeasurementError(f"both comparator outputs at one level: {high_level:.3f} V and {low_level:.3f} V")
    return high


# STAGE GAIN
def equation_residues(vin, dac, shift, pn, vref, values):
    """Residues of Vres = a [(1 + Cs/Cf) Vi - (Cs/Cf) D Vref - (Csh/Cf) S Vref + (Cpn/Cf) P Vref] from the parameters.

    a = 1 / (1 + 1 / (A b)) takes A at the residue itself, interpolated in the secant gains, so the
    residue is found by iteration.
    """
    points = np.array([values[f"ota_vout_{k}"] for k in range(values["ota_points"])])
    gains = np.array([values[f"ota_gain_{k}"] for k in range(values["ota_points"])])
    cpn = values["cpn_normal"] + values["cpn_wide"]
    feedback = values["cf"] / (values["cs"] + values["cf"] + values["csh"] + cpn + values["cp"])
    charge = ((1 + values["cs"] / values["cf"]) * np.asarray(vin, dtype=float)
              - values["cs"] / values["cf"] * np.asarray(dac) * vref
              - values["csh"] / values["cf"] * np.asarray(shift) * vref
              + values["cpn_normal"] / values["cf"] * np.asarray(pn) * vref)
    residue = charge.copy()
    for _ in range(20):
        gain = np.interp(residue, points, gains)
        residue = charge / (1 + 1 / (gain * feedback))
    return residue


def equation_gain(records, values, vdd):
    """Fitted stage gain of the equation on the conversions of the whole-stage run, as stage_ramp fits the transistors."""
    dac, shift, pn = decisions(records, vdd)
    vref = records["reference"]
    residue = equation_residues(records["vin"], dac, shift, pn, vref, values)
    return fitted_gain(residue, ideal_residue(records["vin"], dac, shift, pn, PN_WEIGHT / 2048, vref))


# PARAMETER FILE
def parameter_lines(values):
    lines = []
    for name, value in values.items():
        if isinstance(value, int):
            lines.append(f"{name} {value}")
        else:
            if not math.isfinite(value):
                raise MeasurementError(f"parameter {name} is not finite")
            lines.append(f"{name} {value:.9g}")
    return "\n".join(lines) + "\n"


# RUNS
class Corner:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vref = float(os.environ["SIGNOFF_VREF"])
            self.vcm = float(os.environ["SIGNOFF_VCM"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
            self.kit = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
        except KeyError as error:
            raise ParameterError(f"{error} is not set; the script runs as a signoff command bench") from error
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}
        self.outputs = {}
        self.netlist_text = self.netlist.read_text()

    def deck(self, name, substitutions=None):
        """The deck model/decks/NAME.sp with its placeholders and project paths made absolute, in the run folder."""
        text = (DECKS / f"{name}.sp").read_text()
        for fixture in re.findall(r"^\.include (model/decks/\S+)", text, flags=re.M):
            text = text.replace(f".include {fixture}", (ROOT / fixture).read_text())
        places = {"SIGNOFF_HEADER": self.header, "SIGNOFF_NETLIST": self.netlist, **(substitutions or {})}
        for key, value in places.items():
            text = text.replace(f"${key}", str(value))
        text = re.sub(r"^\.include (?!/)(\S+)", lambda match: f".include {ROOT / match.group(1)}", text, flags=re.M)
        leftover = re.findall(r"\$[A-Z_]{3,}", text)
        if leftover:
            raise ParameterError(f"deck {name} has unset placeholders {sorted(set(leftover))}")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def start(self, deck, outputs=()):
        """Start ngspice on a deck after removing the files it writes, so none is left from an earlier run."""
        self.outputs[deck.stem] = [self.folder / name for name in outputs]
        for path in self.outputs[deck.stem]:
            path.unlink(missing_ok=True)
        log = open(deck.with_suffix(".log"), "w")
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)

    def finish(self, process, deck):
        """Wait for a run, keep its CPU time and refuse its results if ngspice reported a failure."""
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[deck.stem] = self.cpu.get(deck.stem, 0) + usage.ru_utime + usage.ru_stime
        log = deck.with_suffix(".log").read_text(errors="replace")
        check_log(deck.name, process.returncode, log)
        missing = [path.name for path in self.outputs[deck.stem] if not path.exists()]
        if missing:
            raise ParameterError(f"{deck.name} did not write {', '.join(missing)}")

    def simulate(self, deck, outputs=()):
        self.finish(self.start(deck, outputs), deck)


# A singular matrix on the way to an operating point is only a warning when gmin stepping recovers; a
# failed analysis also reports an error or an abort.
FATAL = re.compile(r"^(?!OSDI).*(\berror\b|timestep too small|aborted|iteration limit)", re.I | re.M)


def check_log(name, code, log):
    if code != 0:
        raise ParameterError(f"ngspice stopped on {name} with exit code {code}")
    fatal = FATAL.findall(log)
    if fatal:
        line = FATAL.search(log).group(0).strip()
        raise ParameterError(f"{name}: {line}")


def standard_cells(folder, netlist_text, kit, deck_names):
    """The kit cells that the decks instantiate and the bench netlist does not define."""
    used = set()
    for name in deck_names:
        for deck in [DECKS / f"{name}.sp"] + [ROOT / path for path in re.findall(r"^\.include (benches/\S+)", (DECKS / f"{name}.sp").read_text(), flags=re.M)]:
            used |= set(re.findall(r"\b(sg13g2_\w+)\s*$", deck.read_text(), flags=re.M))
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist_text, flags=re.M | re.I))
    library = Path(kit).read_text()
    bodies = []
    for cell in sorted(used - defined):
        match = re.search(rf"^\.subckt {cell}\s.*?^\.ends", library, flags=re.S | re.M | re.I)
        if not match:
            raise ParameterError(f"{cell} is not in {kit}")
        bodies.append(match.group(0))
    path = Path(folder) / "standard_cells.spice"
    path.write_text("\n".join(bodies) + "\n")
    return path


def stage_switches(folder, stage=STAGE):
    """The stage's sub-DAC, shift and PN switches and its wire loads as one subcircuit for the fixtures.

    Taken from cells/stage.spice at run time, so the fixtures see the stage's own sizes.
    """
    section, devices, loads = None, [], []
    for line in Path(stage).read_text().splitlines():
        heading = re.match(r"^\* ([A-Z][A-Z, -]+)$", line)
        if heading:
            section = heading.group(1)
            continue
        if not line.startswith("x"):
            continue
        if section in ("SUB-DAC SWITCHES", "SHIFT SWITCHES", "PN SWITCHES"):
            devices.append(line.split(";")[0].strip())
        elif section == "WIRE LOADS":
            loads.append(line.split(";")[0].strip())
    if len(devices) != 48:
        raise ParameterError(f"cells/stage.spice: found {len(devices)} sub-DAC, shift and PN switches, expected 48")
    nets = []
    for device in devices:
        for net in device.split()[1:5]:
            if net not in nets and net not in ("vdd", "vss"):
                nets.append(net)
    fixture_nets = set(nets) | {"vinp", "vinn", "voutp", "voutn", "vcmi", "iota"}
    kept = [load for load in loads if load.split()[1] in fixture_nets]
    ports = nets + sorted({load.split()[1] for load in kept} - set(nets))
    lines = [f".subckt stage_switches {' '.join(ports)} vdd vss"] + devices + kept + [".ends stage_switches"]
    lines.append(f"xswitches {' '.join(ports)} vdd 0 stage_switches")
    path = Path(folder) / "stage_switches.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def gain_stimulus(corner):
    """Input, PN and clock sources of the whole-stage run.

    The clock is a PWL source with flat corners as in the stage benches, every 0.2 ns from 1 to 7 ns after
    each falling edge and from 0.6 to 3 ns after each rising edge, then every 0.4 ns to 6.8 ns: ngspice
    takes each corner as a breakpoint, which keeps the step short over the strobe and phi2 edges and the
    start of track, where reltol 1e-3 otherwise stopped whole-stage runs with 'timestep too small'.
    """
    sequence = GAIN_WARM_UP + GAIN_POINTS
    inputs_p, inputs_n, pn_bits = stimulus(sequence)
    clock = [(0, "{vdd}")]
    for cycle in range(len(sequence) + 1):
        edge = 100 * cycle + 50
        clock += [(edge, "{vdd}"), (edge + 0.1, 0)]
        clock += [(round(edge + 1.0 + 0.2 * step, 1), 0) for step in range(31)]
        clock += [(edge + 49.9, 0), (edge + 50, "{vdd}")]
        clock += [(round(edge + 50.6 + 0.2 * step, 1), "{vdd}") for step in range(13)]
        clock += [(round(edge + 53.2 + 0.4 * step, 1), "{vdd}") for step in range(10)]
    lines = [
        f"vsignal_p signal_p 0 pwl({pwl(inputs_p)})",
        f"vsignal_n signal_n 0 pwl({pwl(inputs_n)})",
        f"vpn_source pn_source 0 pwl({pwl(pn_bits)})",
        f"vclock clock_source 0 pwl({pwl(clock)}) r=0",
        f".csparam conversions={len(sequence)}",
        f".csparam warm_up={len(GAIN_WARM_UP)}",
    ]
    path = corner.folder / "stage_gain_stimulus.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_operating_point(path, names):
    records = read_records(path, names)
    return {name: float(values[0]) for name, values in records.items()}


# MEASUREMENTS
def measure_gain(corner, switches):
    corner.simulate(corner.deck("amplify_gain", {"SWITCHES": switches}),
                    ("amplify_operating_point.txt", "amplify_nodes.txt", "amplify_sweep_up.txt", "amplify_sweep_down.txt"))
    operating = read_operating_point(corner.folder / "amplify_operating_point.txt", ("output_cm_mv", "output_dm_mv", "vcmi_v", "summing_error_mv"))
    if (abs(operating["output_cm_mv"]) > 50 or abs(operating["output_dm_mv"]) > 20
            or abs(operating["vcmi_v"] - corner.vcm / 2) > 0.03 or operating["summing_error_mv"] > 0.001):
        raise ParameterError(f"amplify_gain: the operating point is not the working one: {operating}")
    data = np.concatenate([read_sweep(corner.folder / f"amplify_sweep_{walk}.txt", ("set_dm", "input_dm", "output_dm"))[1:]
                           for walk in ("up", "down")])
    settled = np.abs(data[:, 2] - data[:, 1]) < 1e-7
    if np.count_nonzero(settled) < 0.9 * len(settled):
        raise ParameterError("amplify_gain: the summing nodes did not settle onto the swept level")
    offset, secant, incremental = ota_gain(data[settled, 2], data[settled, 3])
    nodeset = corner.folder / "amplify_nodeset.spice"
    nodeset.write_text(nodeset_lines((corner.folder / "amplify_nodes.txt").read_text()))
    return {"offset": offset, "secant": secant, "incremental": incremental, "vcmi": operating["vcmi_v"], "nodeset": nodeset}


def nodeset_lines(initial_conditions):
    """The .ic lines that ngspice's wrnodev writes, as .nodeset lines."""
    lines = [line for line in initial_conditions.splitlines() if line.startswith(".ic ")]
    if not lines:
        raise ParameterError("the amplify-phase operating point wrote no node voltages")
    return "\n".join(".nodeset " + line[len(".ic "):] for line in lines) + "\n"


def measure_capacitance(corner, gain):
    measured = corner.folder / "capacitance_levels.spice"
    measured.write_text(f".param summing_level={gain['vcmi']:.12g}\n")
    corner.simulate(corner.deck("capacitance", {"MEASURED": measured}), ("capacitance.txt",))
    rows, totals, operating = read_capacitance(corner.folder / "capacitance.txt")
    if abs(operating["output_cm_mv"]) > 50 or abs(operating["output_dm_mv"]) > 10:
        raise ParameterError(f"capacitance: the OTA's outputs are not in their reset state: {operating}")
    plates = plate_capacitances(rows)
    return {**plates, **summing_capacitances(plates, *totals)}


def noise_parameters(corner, capacitance):
    side = {name: 0.5 * (capacitance[f"{name}_p"] + capacitance[f"{name}_n"]) for name in PLATES + ("cp",)}
    total = sum(side.values())
    path = corner.folder / "noise_levels.spice"
    path.write_text("\n".join([
        f".param c_total={total:.9g} c_s={side['cs']:.9g} c_f={side['cf']:.9g} c_sh={side['csh']:.9g}",
        f".param c_pn={side['pn']:.9g} c_pnw={side['pnw']:.9g}",
        f".csparam noise_low_hz={NOISE_LOW_HZ:g}",
        f".csparam noise_high_hz={NOISE_HIGH_HZ:g}",
    ]) + "\n")
    return path


def measure_noise(corner, switches, levels, nodeset, track_phase=True):
    """RMS noise at the residue from the amplify phase and from the charge that the track phase leaves, with each device's share.

    Without track_phase only the amplify phase is simulated, and the sampled part is None.

    The amplify phase leaves out the next stage's switches, whose noise is that stage's own kT/C, and the
    gate-current shot noise, which the summing nodes, floating in the AC analysis, integrate into a 1/f^2
    rise at low frequency; in the stage they are reset every cycle.
    """
    corner.simulate(corner.deck("amplify_noise", {"SWITCHES": switches, "MEASURED": levels, "NODESET": nodeset}),
                    ("amplify_noise_operating_point.txt", "amplify_noise.raw"))
    operating = read_operating_point(corner.folder / "amplify_noise_operating_point.txt", ("output_cm_mv", "output_dm_mv"))
    if abs(operating["output_cm_mv"]) > 50 or abs(operating["output_dm_mv"]) > 20:
        raise ParameterError(f"amplify_noise: the outputs are not at their balance: {operating}")
    phases = [("amplify", ("xnext_p", "xnext_n"), ("_igs", "_igd"))]
    if track_phase:
        corner.simulate(corner.deck("sampling_noise", {"SWITCHES": switches, "MEASURED": levels}),
                        ("sampling_operating_point.txt", "sampling_noise.raw"))
        operating = read_operating_point(corner.folder / "sampling_operating_point.txt", ("gate_p_v", "gate_n_v", "summing_error_mv", "plate_error_mv"))
        if min(operating["gate_p_v"], operating["gate_n_v"]) < 0.5 * corner.vdd or operating["summing_error_mv"] > 1 or operating["plate_error_mv"] > 1:
            raise ParameterError(f"sampling_noise: the track phase is not the working one: {operating}")
        phases.append(("sampling", (), ()))

    results, lines = {"sampling": None}, ["phase device rms_uv"]
    for phase, instances, sources in phases:
        raw = corner.folder / f"{phase}_noise.raw"
        names, data = read_raw(raw)
        counted, _, shares = noise_shares(names, data, "onoise_spectrum", instances, sources)
        frequency = data[:, 0]
        results[phase] = math.sqrt(band_power(frequency, counted, NOISE_LOW_HZ, NOISE_HIGH_HZ))
        ranked = sorted(((band_power(frequency, power, NOISE_LOW_HZ, NOISE_HIGH_HZ), label) for label, power in shares.items()), reverse=True)
        lines += [f"{phase} {label} {math.sqrt(power) * 1e6:.4g}" for power, label in ranked[:20]]
        raw.unlink()
    (corner.folder / "noise_contributions.txt").write_text("\n".join(lines) + "\n")
    return results["amplify"], results["sampling"]


def equipartition_noise(total_capacitance, feedback_capacitance, kelvin):
    """Differential charge noise of two summing nodes in thermal equilibrium, over Cf: sqrt(2 k T C) / Cf."""
    if not (total_capacitance > 0 and feedback_capacitance > 0 and kelvin > 0):
        raise MeasurementError("equipartition needs positive capacitances and temperature")
    return math.sqrt(2 * BOLTZMANN * kelvin * total_capacitance) / feedback_capacitance


def measure_thresholds(corner, cells):
    searches = [ThresholdSearch(fraction * corner.vref, centre=SEARCH_CENTRE * fraction * corner.vref) for fraction in NOMINAL_FRACTIONS]
    levels = corner.folder / "threshold_levels.spice"
    trials = 0
    while any(search.searching for search in searches):
        levels.write_text("".join(f".param level{k}={search.level():.9g}\n" for k, search in enumerate(searches)))
        corner.simulate(corner.deck("threshold_trial", {"STANDARD_CELLS": cells, "LEVELS": levels}), ("threshold_trial.txt",))
        records = read_records(corner.folder / "threshold_trial.txt", ("comparator", "high", "low"))
        for k, search in enumerate(searches):
            if search.searching:
                search.record(decision(records["high"][k], records["low"][k], corner.vdd))
        trials += 1
        if trials > 20:
            raise ParameterError("the threshold search did not end in 20 trials")
    return [search.threshold() for search in searches], trials


def stage_gain(corner):
    records = read_records(corner.folder / "conversions.txt", CONVERSION_COLUMNS)
    if len(records["vin"]) != len(GAIN_POINTS):
        raise ParameterError(f"conversions.txt holds {len(records['vin'])} conversions, expected {len(GAIN_POINTS)}")
    figures = evaluate(records, corner.vdd)
    if not math.isfinite(figures["stage_gain"]):
        raise ParameterError("the whole-stage run is not in the working state (common modes off)")
    return figures["stage_gain"], float(np.mean(records["reference"])), records


# MAIN
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", action="store_true", help="one mismatch sample: no whole-stage run, ideal thresholds")
    args = parser.parse_args()
    corner = Corner()
    (corner.folder / "parameters.txt").unlink(missing_ok=True)

    switches = stage_switches(corner.folder)
    cells = standard_cells(corner.folder, corner.netlist_text, corner.kit, ("stage_gain", "threshold_trial"))
    whole_stage = None
    if not args.mismatch:
        whole_stage_deck = corner.deck("stage_gain", {"STANDARD_CELLS": cells, "STIMULUS": gain_stimulus(corner)})
        whole_stage = corner.start(whole_stage_deck, ("conversions.txt",))
    try:
        gain = measure_gain(corner, switches)
        capacitance = measure_capacitance(corner, gain)
        levels = noise_parameters(corner, capacitance)
        # A mismatch sample takes the sampled part at its thermal-equilibrium value, which the track-phase
        # run meets within 6% at every corner, because that run's operating point failed on some samples.
        amplify_noise, sampled_noise = measure_noise(corner, switches, levels, gain["nodeset"], track_phase=not args.mismatch)
        if args.mismatch:
            thresholds = [fraction * corner.vref for fraction in NOMINAL_FRACTIONS]
            trials = 0
        else:
            thresholds, trials = measure_thresholds(corner, cells)
    except BaseException:
        if whole_stage is not None:
            whole_stage.kill()
            whole_stage.wait()
        raise
    if whole_stage is not None:
        corner.finish(whole_stage, whole_stage_deck)
        transistor_gain, vref_at_pins, records = stage_gain(corner)

    side = {name: 0.5 * (capacitance[f"{name}_p"] + capacitance[f"{name}_n"]) for name in PLATES + ("cp",)}
    feedback = side["cf"] / sum(side.values())
    residue_gain = 1 / (1 + 1 / (gain["secant"][len(OUTPUT_POINTS) // 2] * feedback))
    equilibrium = residue_gain * equipartition_noise(sum(side.values()), side["cf"], corner.kelvin)
    sampled_at_residue = equilibrium if sampled_noise is None else residue_gain * sampled_noise
    if not 0.8 < sampled_at_residue / equilibrium < 1.25:
        raise ParameterError(f"the sampled noise {sampled_at_residue * 1e6:.1f} uV is far from its thermal-equilibrium value {equilibrium * 1e6:.1f} uV")
    residue_noise = math.hypot(sampled_at_residue, amplify_noise)
    input_noise = residue_noise / (residue_gain * (1 + side["cs"] / side["cf"]))

    values = {
        "vref": corner.vref,
        "cs": side["cs"], "cf": side["cf"], "csh": side["csh"],
        "cpn_normal": side["pn"], "cpn_wide": side["pnw"], "cp": side["cp"],
        "ota_points": len(OUTPUT_POINTS),
    }
    values.update({f"ota_vout_{k}": float(point) for k, point in enumerate(OUTPUT_POINTS)})
    values.update({f"ota_gain_{k}": float(value) for k, value in enumerate(gain["secant"])})
    values.update({f"threshold_{name}": value for name, value in zip(COMPARATORS, thresholds)})
    values.update({"noise_residue_rms": residue_noise, "noise_input_rms": input_noise})
    # EXTRA LINES
    values["noise_is_estimate"] = 1
    values["noise_sampling_rms"] = sampled_at_residue
    values["noise_amplify_rms"] = amplify_noise
    values["noise_sampling_equipartition_rms"] = equilibrium
    values["noise_low_hz"] = NOISE_LOW_HZ
    values["noise_high_hz"] = NOISE_HIGH_HZ
    values["thresholds_measured"] = 0 if args.mismatch else 1
    values["noise_sampling_simulated"] = 0 if sampled_noise is None else 1
    values["feedback_factor"] = feedback
    values["ota_offset"] = gain["offset"]
    values.update({f"ota_incremental_gain_{k}": float(value) for k, value in enumerate(gain["incremental"])})
    for name, plate in (("cs", "cs"), ("cf", "cf"), ("csh", "csh"), ("cpn_normal", "pn"), ("cpn_wide", "pnw"), ("cp", "cp")):
        values[f"{name}_p"] = capacitance[f"{plate}_p"]
        values[f"{name}_n"] = capacitance[f"{plate}_n"]
    if whole_stage is not None:
        values["vref_at_pins"] = vref_at_pins
        values["stage_gain_transistor"] = transistor_gain
        values["stage_gain_equation"] = equation_gain(records, values, corner.vdd)
    (corner.folder / "parameters.txt").write_text(parameter_lines(values))

    runs = ", ".join(f"{deck} {seconds:.1f} s" for deck, seconds in corner.cpu.items())
    print(f"model parameters at {corner.name}: {sum(corner.cpu.values()):.1f} s of ngspice CPU ({runs}), {trials} threshold trials")
    print(f"noise_input_uv = {input_noise * 1e6:.4g}")
    if whole_stage is not None:
        print(f"stage gain of the equation on these parameters: {values['stage_gain_equation']:.6f}")
        print(f"stage_gain_transistor = {transistor_gain:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, ParameterError, OSError) as error:
        sys.exit(f"model parameters: {error}")
