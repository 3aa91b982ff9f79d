"""Items of the channel's error budget in kelvin, from the budget runs and the committed records."""

import csv
import math
import re
import statistics
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import MeasureError, existing_file
from .figures import parse_figures
from .step import NOMINAL_GAIN_DB

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rebar.limits.toml"

# bolometer, R(T) = 10 kohm exp(-0.02 (T - 27 C)) at 20 uA
BIAS_CURRENT = 20e-6  # A
TCR = -0.02  # 1/K
BOLOMETER_OHMS = 10e3
BOLOMETER_CELSIUS = 27.0
BOLTZMANN = 1.380649e-23

# one-point calibration and the die's temperature in use
CALIBRATION_CELSIUS = 27.0
CALIBRATION_VDD = 1.8
DIE_SPAN = (15.0, 45.0)

# noise bands: the readout's, and up to the channel's noise bandwidth
BAND_START = 0.1  # Hz
READOUT_STOP = 10.0  # Hz

# The linear range ends where the transfer leaves its straight line by this share of the
# reading. The departure inside the range is carried as an item of its own.
LINEARITY_LIMIT = 0.05

NOISE_COLUMNS = ["freq_hz", "model_vn", "model_bias_vn", "transistor_vn", "transistor_bias_vn"]
LINEARITY_COLUMNS = ["input_mv", "model_out_mv", "model_error_mv", "transistor_out_mv"]
CORNER_LINE = re.compile(r"^#\s*corner\s*=\s*(?P<corner>\S+)\s*$")
RUN_HEADER = re.compile(r"^\*\s*run at (?P<process>\w+), (?P<vdd>[-+\d.eE]+) V, (?P<celsius>[-+\d.eE]+) C\b")
SEED_LINE = re.compile(r"^\.option\b.*\bseed\s*=\s*(?P<seed>\d+)", re.IGNORECASE)
MISMATCH_LINE = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*(?P<switch>\d+)", re.IGNORECASE)
EXTRACTED_LINE = re.compile(r"^\*\s*(?P<cell>\w+), extracted by\b")
RUN_SUFFIX = re.compile(r"^(?:_temp_[-+\d.]+)?(?:_vdd_[\d.]+)?(?:_sample_(?P<sample>\d+))?$")


@dataclass
class Item:
    kind: str
    figure: float
    unit: str
    kelvin: float
    celsius: float
    source: str


@dataclass
class Run:
    """One simulation of a signoff run folder: its conditions and printed figures."""
    folder: Path
    corner: str
    process: str
    vdd: float
    celsius: float
    sample: int | None
    seed: int | None
    netlist: str
    figures: dict = field(default_factory=dict)


@dataclass
class NoiseRecord:
    path: Path
    notes: list
    corner: str
    frequency: list
    columns: dict


@dataclass
class Linearity:
    path: Path
    notes: list
    corner: str
    slope: float
    swing_mv: float
    departure: list


# bolometer

def resistance(celsius):
    return BOLOMETER_OHMS * math.exp(TCR * (celsius - BOLOMETER_CELSIUS))


def responsivity(celsius):
    """Volts at the input per kelvin of bolometer temperature difference."""
    return abs(BIAS_CURRENT * TCR) * resistance(celsius)


def gain_error(delta_db):
    return 10.0 ** (delta_db / 20.0) - 1.0


def temperature_key(celsius):
    return f"t{celsius:g}".replace("-", "m").replace(".", "p")


# corners of the specification

def read_corners(path=LIMITS):
    """{corner: (process, vdd, celsius)} from the locked limits file."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    corners = {}
    for corner in table.get("corner", []):
        try:
            corners[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"{path}: a corner lacks its name, process, vdd or temp") from None
    if not corners:
        raise MeasureError(f"{path}: no corners")
    return corners


# signoff run folders

def read_run(folder, corners, names):
    """Conditions from the run's deck, and each named figure printed exactly once."""
    corner = max((name for name in corners if folder.name.startswith(name)), key=len, default=None)
    suffix = RUN_SUFFIX.match(folder.name[len(corner):]) if corner else None
    if not suffix:
        raise MeasureError(f"{folder}: the folder names no known corner")
    sample = int(suffix["sample"]) if suffix["sample"] else None

    deck = existing_file(folder / "run.sp")
    lines = deck.read_text(errors="replace").splitlines()
    header = RUN_HEADER.match(lines[0]) if lines else None
    if not header:
        raise MeasureError(f"{deck}: the first line is not '* run at PROCESS, VDD V, TEMP C'")
    seeds = [int(match["seed"]) for match in map(SEED_LINE.match, lines) if match]
    switches = [int(match["switch"]) for match in map(MISMATCH_LINE.match, lines) if match]
    if len(set(switches)) != 1:
        raise MeasureError(f"{deck}: mismatch switch set {len(switches)} times, to {sorted(set(switches))}")
    mismatch = switches[0] == 1
    if mismatch != (sample is not None):
        raise MeasureError(f"{deck}: mismatch switch {switches} does not fit the folder name")
    if sample is not None and len(seeds) != 1:
        raise MeasureError(f"{deck}: {len(seeds)} seed options, not one")

    cells = existing_file(folder / "cells.spice")
    extracted = [match["cell"] for match in map(EXTRACTED_LINE.match, cells.read_text(errors="replace").splitlines())
                 if match]
    netlist = f"{', '.join(extracted)} extracted, the rest schematic" if extracted else "schematic"

    logs = [folder / name for name in ("run.log", "post.log")]
    text = "\n".join(log.read_text(errors="replace") for log in logs if log.is_file())
    figures = parse_figures(text, names, folder, once=True)

    return Run(folder, corner, header["process"], float(header["vdd"]), float(header["celsius"]),
               sample, seeds[0] if sample is not None else None, netlist, figures)


def read_runs(run, bench, names, corners):
    """Every simulation of one bench in a signoff run folder."""
    spec = Path(run) / "spec" / bench
    if not spec.is_dir():
        raise MeasureError(f"{spec}: no such folder")
    folders = sorted(path for path in spec.iterdir() if path.is_dir())
    if not folders:
        raise MeasureError(f"{spec}: no runs")
    return [read_run(folder, corners, names) for folder in folders]


def by_sample(runs, what):
    """{sample: {point: run}} with every sample at every point and one seed for each sample.

    A point is a corner and supply. Sample k must have drawn the same mismatch everywhere,
    so its seed must agree across the points.
    """
    samples = {}
    for run in runs:
        if run.sample is None:
            continue
        point = (run.corner, run.vdd)
        if point in samples.setdefault(run.sample, {}):
            raise MeasureError(f"{run.folder}: a second {what} run of sample {run.sample} at {point}")
        samples[run.sample][point] = run
    if not samples:
        raise MeasureError(f"no {what} mismatch samples")

    points = set().union(*(set(points) for points in samples.values()))
    for sample, runs_of in samples.items():
        missing = points - set(runs_of)
        if missing:
            raise MeasureError(f"{what} sample {sample} has no run at {sorted(missing)}")
        seeds = {run.seed for run in runs_of.values()}
        if len(seeds) != 1:
            raise MeasureError(f"{what} sample {sample} ran with seeds {sorted(seeds)}")
    return samples


# records

def comment_lines(path):
    path = existing_file(path)
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    comments = 0
    corners = []
    while comments < len(lines) and lines[comments].startswith("#"):
        match = CORNER_LINE.match(lines[comments])
        if match:
            corners.append(match["corner"])
        comments += 1
    if not corners:
        raise MeasureError(f"{path}: no '# corner = NAME' line in the leading comments")
    if len(set(corners)) > 1:
        raise MeasureError(f"{path}: corner lines disagree ({', '.join(corners)})")
    return path, lines, comments, corners[0]


def notes(comments):
    """A record's leading comments, less its corner line."""
    return [line.lstrip("#").strip() for line in comments if not CORNER_LINE.match(line)]


def parse_cell(path, number, name, text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{number}: {name} is {text!r}, not a number")
    return value


def read_record(path):
    """The model noise record: its notes, corner and columns in V/rtHz.

    Transistor cells may be empty and are kept as None. Model cells must hold numbers.
    """
    path, lines, comments, corner = comment_lines(path)

    reader = csv.reader(lines[comments:])
    header = [name.strip() for name in next(reader, [])]
    if header != NOISE_COLUMNS:
        raise MeasureError(f"{path}: header is {','.join(header)!r}, not {','.join(NOISE_COLUMNS)!r}")

    frequency = []
    columns = {name: [] for name in NOISE_COLUMNS[1:]}
    for number, cells in enumerate(reader, comments + 2):
        if not cells:
            continue
        if len(cells) != len(NOISE_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(cells)} cells, not {len(NOISE_COLUMNS)}")
        parsed = []
        for name, text in zip(NOISE_COLUMNS, cells):
            text = text.strip()
            if not text and name.startswith("transistor"):
                parsed.append(None)
                continue
            value = parse_cell(path, number, name, text)
            if value < 0:
                raise MeasureError(f"{path}:{number}: {name} is {text!r}, below zero")
            parsed.append(value)

        if not parsed[0] > 0:
            raise MeasureError(f"{path}:{number}: frequency {parsed[0]:g} Hz is not positive")
        if frequency and not parsed[0] > frequency[-1]:
            raise MeasureError(f"{path}:{number}: frequency {parsed[0]:g} Hz does not rise")
        frequency.append(parsed[0])
        for name, value in zip(NOISE_COLUMNS[1:], parsed[1:]):
            columns[name].append(value)

    if len(frequency) < 2:
        raise MeasureError(f"{path}: fewer than two frequencies")
    return NoiseRecord(path, notes(lines[:comments]), corner, frequency, columns)


def linear_swing(input_mv, output_mv, limit=LINEARITY_LIMIT):
    """(slope, swing in mV, departure) of a DC transfer.

    The slope is fitted over the middle tenth of the sweep. Each side ends where the output
    first leaves the straight line by more than limit times the line's value, interpolated
    between points; the swing is the smaller side, measured from the output at zero.
    """
    count = len(input_mv)
    if count < 21 or any(b <= a for a, b in zip(input_mv, input_mv[1:])) or not input_mv[0] < 0 < input_mv[-1]:
        raise MeasureError("the DC transfer must rise through zero in at least 21 points")
    reach = max(-input_mv[0], input_mv[-1])
    middle = [(x, y) for x, y in zip(input_mv, output_mv) if abs(x) <= 0.1 * reach]
    if len(middle) < 3:
        raise MeasureError("too few DC points near zero")
    mean_x = statistics.fmean(x for x, _ in middle)
    mean_y = statistics.fmean(y for _, y in middle)
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in middle)
             / sum((x - mean_x) ** 2 for x, _ in middle))
    if slope == 0:
        raise MeasureError("the DC transfer has no slope at zero")

    zero = next(index for index, x in enumerate(input_mv) if x >= 0)
    low, high = input_mv[zero - 1], input_mv[zero]
    rest = output_mv[zero - 1] + (output_mv[zero] - output_mv[zero - 1]) * (0 - low) / (high - low)
    departure = [y - (rest + slope * x) for x, y in zip(input_mv, output_mv)]

    sides = []
    for order in (range(zero, count), range(zero - 1, -1, -1)):
        previous = None
        for index in order:
            x = input_mv[index]
            if abs(x) <= 0.1 * reach:
                continue
            share = abs(departure[index] / (slope * x))
            out = abs(output_mv[index] - rest)
            if share > limit:
                if previous is None:
                    sides.append(0.0)
                else:
                    fraction = (limit - previous[0]) / (share - previous[0])
                    sides.append(previous[1] + fraction * (out - previous[1]))
                break
            previous = (share, out)
        else:
            raise MeasureError(f"the DC transfer stays within {100 * limit:g} % of its line to its end, "
                               "so it does not show where the channel stops")
    return slope, min(sides), departure


def read_linearity(path):
    """The DC transfer record of make linearity, judged on its transistor column."""
    path, lines, comments, corner = comment_lines(path)
    reader = csv.reader(lines[comments:])
    header = [name.strip() for name in next(reader, [])]
    if header != LINEARITY_COLUMNS:
        raise MeasureError(f"{path}: header is {','.join(header)!r}, not {','.join(LINEARITY_COLUMNS)!r}")
    inputs, outputs = [], []
    for number, cells in enumerate(reader, comments + 2):
        if not cells:
            continue
        if len(cells) != len(LINEARITY_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(cells)} cells, not {len(LINEARITY_COLUMNS)}")
        inputs.append(parse_cell(path, number, "input_mv", cells[0].strip()))
        outputs.append(parse_cell(path, number, "transistor_out_mv", cells[3].strip()))
    try:
        slope, swing, departure = linear_swing(inputs, outputs)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    return Linearity(path, notes(lines[:comments]), corner, slope, swing, list(zip(inputs, outputs, departure)))


def departure_at(linearity, input_mv):
    """Largest departure from the line, in mV at the output, within +-input_mv of zero."""
    return max((abs(miss) for x, _, miss in linearity.departure if abs(x) <= input_mv), default=0.0)


# noise

def segment_power(low, high, at_low, at_high, start, stop):
    """Integral over [start, stop] of a power law through (low, at_low) and (high, at_high)."""
    if at_low == 0 and at_high == 0:
        return 0.0
    if at_low == 0 or at_high == 0:
        raise MeasureError(
            f"no power law between {low:g} and {high:g} Hz, one end is zero and the other is not")

    slope = math.log(at_high / at_low) / math.log(high / low)
    at_start = at_low * (start / low) ** slope
    span = math.log(stop / start)

    # expm1(x)/x keeps the 1/f case (x near 0) exact instead of dividing zero by zero
    exponent = (slope + 1.0) * span
    growth = math.expm1(exponent) / exponent if exponent != 0 else 1.0
    return at_start * start * span * growth


def integrated_rms(frequency, density, start, stop):
    """Root of the integral of density^2 over [start, stop], log-log between points.

    The band must lie inside the record. A missing cell in the band fails.
    """
    if not 0 < start < stop:
        raise MeasureError(f"empty band {start:g} to {stop:g} Hz")
    if start < frequency[0] or stop > frequency[-1]:
        raise MeasureError(
            f"band {start:g} to {stop:g} Hz is outside the record "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)")

    power = 0.0
    for index in range(len(frequency) - 1):
        low, high = frequency[index], frequency[index + 1]
        if high <= start or low >= stop:
            continue
        if density[index] is None or density[index + 1] is None:
            raise MeasureError(f"no value at {low:g} or {high:g} Hz inside the band")
        power += segment_power(low, high, density[index] ** 2, density[index + 1] ** 2,
                               max(low, start), min(high, stop))
    return math.sqrt(power)


def record_rms(record, column, start, stop):
    try:
        return integrated_rms(record.frequency, record.columns[column], start, stop)
    except MeasureError as error:
        raise MeasureError(f"{record.path}: {column}: {error}") from None


def noise_bandwidth(frequency, gain_db):
    """Integral of |H(f)/H(f0)|^2 from zero to infinity, from a curve in dB.

    Below the first point the response is taken as flat, and past the last the last segment's
    power law is carried on, which must fall faster than 1/f.
    """
    if len(frequency) < 3 or frequency[0] <= 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise MeasureError("the ac curve needs three or more rising, positive frequencies")
    power = [10.0 ** ((level - gain_db[0]) / 10.0) for level in gain_db]
    total = frequency[0]
    for index in range(len(frequency) - 1):
        total += segment_power(frequency[index], frequency[index + 1], power[index], power[index + 1],
                               frequency[index], frequency[index + 1])
    slope = math.log(power[-1] / power[-2]) / math.log(frequency[-1] / frequency[-2])
    if not slope < -1.5:
        raise MeasureError(f"the ac curve falls as f^{slope:.2f} at its end, too slowly to close the integral")
    return total + power[-1] * frequency[-1] / -(slope + 1.0)


def read_curve(path):
    """An ac_curve.txt of the ac bench: frequency and gain in dB, one pair a line."""
    path = existing_file(path)
    frequency, level = [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        cells = line.split()
        if len(cells) != 2:
            raise MeasureError(f"{path}:{number}: {len(cells)} columns, not 2")
        frequency.append(parse_cell(path, number, "frequency", cells[0]))
        level.append(parse_cell(path, number, "gain", cells[1]))
    try:
        return frequency, level, noise_bandwidth(frequency, level)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


# items

def offset_bounds(values):
    """Mean minus and plus three sigma, as the offset row takes them."""
    if len(values) < 2:
        raise MeasureError("fewer than two offset samples")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean - 3 * sigma, mean + 3 * sigma


def larger(bounds):
    return max(bounds, key=abs)


def offset_items(runs):
    """Three-sigma input offset in mV at each offset corner."""
    by_corner = {}
    for run in runs:
        if run.sample is not None:
            by_corner.setdefault(run.corner, []).append(run)
    if not by_corner:
        raise MeasureError("no offset samples")
    result = {}
    for corner, samples in by_corner.items():
        bound = larger(offset_bounds([run.figures["vos_mv"] for run in samples]))
        result[corner] = (bound, samples[0].celsius, len(samples))
    return result


def offset_drift(runs):
    """Offset drift per sample between the coldest and hottest offset corners, in uV/K.

    The two corners must differ in temperature alone, and sample k must have the same seed in
    both, so that each difference is one die's drift.
    """
    samples = by_sample(runs, "offset")
    conditions = {}
    for runs_of in samples.values():
        for point, run in runs_of.items():
            conditions[point] = (run.process, run.vdd, run.celsius)
    cold = min(conditions, key=lambda point: conditions[point][2])
    hot = max(conditions, key=lambda point: conditions[point][2])
    if conditions[cold][:2] != conditions[hot][:2]:
        raise MeasureError(f"offset corners {cold[0]} and {hot[0]} differ in more than temperature")
    kelvin = conditions[hot][2] - conditions[cold][2]
    if kelvin <= 0:
        raise MeasureError("the offset samples span no temperature")

    drifts = {sample: 1e3 * (runs_of[hot].figures["vos_mv"] - runs_of[cold].figures["vos_mv"]) / kelvin
              for sample, runs_of in samples.items()}
    return drifts, cold[0], hot[0], conditions[cold][2], conditions[hot][2]


def gain_samples(runs, span_k):
    """Worst gain error in kelvin on the span, one sample at one point of the box.

    Returns {celsius: (delta_db, kelvin, run)}. Every sample is judged at every corner and
    supply together, and ranked in kelvin, since a gain high by x dB costs more than one low
    by x dB.
    """
    samples = by_sample(runs, "gain")
    worst = {}
    for runs_of in samples.values():
        for run in runs_of.values():
            delta = run.figures["gain_db"] - NOMINAL_GAIN_DB
            kelvin = span_k * abs(gain_error(delta))
            if run.celsius not in worst or kelvin > worst[run.celsius][1]:
                worst[run.celsius] = (delta, kelvin, run)
    return worst


def drift_table(runs, process):
    """{(celsius, vdd): gain_db} of the nominal runs at one process."""
    table = {}
    for run in runs:
        if run.sample is not None or run.process != process:
            continue
        point = (run.celsius, run.vdd)
        if point in table:
            raise MeasureError(f"{run.folder}: a second gain run at {point}")
        table[point] = run.figures["gain_db"]
    return table


def gain_drift(table, celsius, calibration=(CALIBRATION_CELSIUS, CALIBRATION_VDD)):
    """(per kelvin in dB/K, per volt in dB/V, worst residual in dB and its supply) at one temperature.

    The residual is the gain at that temperature and any run supply less the gain at the
    calibration point.
    """
    if calibration not in table:
        raise MeasureError(f"no gain run at the calibration point {calibration[0]:g} C, {calibration[1]:g} V")
    supplies = sorted(vdd for temp, vdd in table if temp == celsius)
    if len(supplies) < 2 or (celsius, calibration[1]) not in table:
        raise MeasureError(f"no gain runs at {celsius:g} C at the calibration supply and both supply ends")
    reference = table[calibration]
    per_kelvin = ((table[(celsius, calibration[1])] - reference) / (celsius - calibration[0])
                  if celsius != calibration[0] else 0.0)
    per_volt = (table[(celsius, supplies[-1])] - table[(celsius, supplies[0])]) / (supplies[-1] - supplies[0])
    residual, supply = max(((table[(celsius, vdd)] - reference, vdd) for vdd in supplies),
                           key=lambda entry: abs(gain_error(entry[0])))
    return per_kelvin, per_volt, residual, supply


def find_nominal(groups, condition):
    """The ac run without mismatch at a corner's own process, supply and temperature."""
    for runs in groups:
        for run in runs:
            if run.sample is None and (run.process, run.vdd, run.celsius) == condition:
                return run
    raise MeasureError(f"no ac run without mismatch at {condition[0]}, {condition[1]:g} V, {condition[2]:g} C")


def netlists(runs, folder):
    kinds = {run.netlist for run in runs}
    if len(kinds) != 1:
        raise MeasureError(f"{folder}: runs of different netlists ({'; '.join(sorted(kinds))})")
    return kinds.pop()


def corner_process(corners, celsius, vdd):
    for process, corner_vdd, corner_celsius in corners.values():
        if corner_vdd == vdd and corner_celsius == celsius:
            return process
    raise MeasureError(f"no corner at {vdd:g} V and {celsius:g} C to calibrate at")


@dataclass
class Inputs:
    gain: Path
    drift: Path
    offset: Path
    linearity: Path
    noise: list
    span_k: float | None = None
    die_span: tuple = DIE_SPAN
    limits: Path = LIMITS


@dataclass
class Budget:
    facts: dict
    items: dict
    runs: list
    linearity: Linearity
    records: list
    hot: float
    keys: dict
    range_celsius: float  # temperature of the linearity record's corner, where the input range is read


def budget(inputs):
    """Every figure of the budget: facts (spans, drift rates) and items in kelvin."""
    corners = read_corners(inputs.limits)
    gain_runs = read_runs(inputs.gain, "ac", ["gain_db", "f3db_mhz"], corners)
    drift_runs = read_runs(inputs.drift, "ac", ["gain_db", "f3db_mhz"], corners)
    offset_runs = read_runs(inputs.offset, "offset", ["vos_mv"], corners)
    linearity = read_linearity(inputs.linearity)
    records = [read_record(path) for path in inputs.noise]
    if not records:
        raise MeasureError("no noise record")
    for record in [linearity, *records]:
        if record.corner not in corners:
            raise MeasureError(f"{record.path}: unknown corner {record.corner!r}")
    low, high = inputs.die_span
    if not low < CALIBRATION_CELSIUS < high:
        raise MeasureError(f"die span {low:g} to {high:g} C does not hold the calibration at "
                           f"{CALIBRATION_CELSIUS:g} C")

    facts = {}
    items = {}

    # responsivity at every temperature that a run stands for
    temperatures = sorted({run.celsius for run in gain_runs + offset_runs}
                          | {corners[record.corner][2] for record in records})
    for celsius in temperatures:
        facts[f"responsivity_{temperature_key(celsius)}_mv_per_k"] = 1e3 * responsivity(celsius)

    # linear range read at the linearity record's corner, less the worst three-sigma offset
    offsets = offset_items(offset_runs)
    worst_corner = max(offsets, key=lambda corner: abs(offsets[corner][0]))
    worst_offset = abs(offsets[worst_corner][0])
    swing_input = linearity.swing_mv / abs(linearity.slope)
    input_range = swing_input - worst_offset
    if input_range <= 0:
        raise MeasureError(f"the three-sigma offset ({worst_offset:.3g} mV) fills the linear input range "
                           f"({swing_input:.3g} mV)")
    coldest = min(temperatures)
    linear_span = 1e-3 * input_range / responsivity(coldest)
    span = linear_span if inputs.span_k is None else inputs.span_k
    if not (math.isfinite(span) and span > 0):
        raise MeasureError(f"a span of {span} K is not a positive temperature difference")
    if span > linear_span * (1 + 1e-9):
        raise MeasureError(
            f"a span of {span:g} K is beyond the linear range read at {linearity.corner}: "
            f"{input_range:.3g} mV at the input, {linear_span:.3g} K at {coldest:g} C")
    facts.update({
        "swing_mv": linearity.swing_mv,
        "slope": linearity.slope,
        "worst_offset_mv": worst_offset,
        "input_range_mv": input_range,
        "linear_span_k": linear_span,
        "span_k": span,
    })
    for celsius in temperatures:
        facts[f"linear_span_{temperature_key(celsius)}_k"] = 1e-3 * input_range / responsivity(celsius)

    # untrimmed offset at each corner, through its own responsivity
    for corner, (bound, celsius, count) in offsets.items():
        items[f"offset_{corner}"] = Item(
            "offset", bound, "mV", 1e-3 * abs(bound) / responsivity(celsius), celsius,
            f"{inputs.offset}, {corner}, 3 sigma of {count} samples")

    # gain over the box and mismatch, per sample
    for celsius, (delta, kelvin, run) in sorted(gain_samples(gain_runs, span).items()):
        items[f"gain_{temperature_key(celsius)}"] = Item(
            "gain", delta, "dB", kelvin, celsius, f"{inputs.gain}, {run.folder.name}")

    # departure from the line within the span at each temperature, all from the one record
    for celsius in temperatures:
        span_input = span * 1e3 * responsivity(celsius)
        miss = departure_at(linearity, span_input)
        items[f"linearity_{temperature_key(celsius)}"] = Item(
            "linearity", miss, "mV out", 1e-3 * miss / abs(linearity.slope) / responsivity(celsius),
            celsius, f"{linearity.path} ({linearity.corner}), transistor_out_mv within {span_input:.3g} mV "
            "of zero at the input")

    # after a one-point calibration: gain drift at the calibration corner's process
    process = corner_process(corners, CALIBRATION_CELSIUS, CALIBRATION_VDD)
    table = drift_table(drift_runs, process)
    drift_temperatures = sorted({coldest, low, CALIBRATION_CELSIUS, high, max(temperatures)})
    for celsius in drift_temperatures:
        per_kelvin, per_volt, residual, supply = gain_drift(table, celsius)
        key = temperature_key(celsius)
        facts[f"gain_drift_{key}_mdb_per_k"] = 1e3 * per_kelvin
        facts[f"gain_supply_{key}_db_per_v"] = per_volt
        items[f"gain_drift_{key}"] = Item(
            "gain_drift", residual, "dB", span * abs(gain_error(residual)), celsius,
            f"{inputs.drift}, {process} at {celsius:g} C and {supply:g} V against "
            f"{CALIBRATION_CELSIUS:g} C and {CALIBRATION_VDD:g} V")

    # after a one-point calibration: offset drift of same-seed samples
    drifts, cold, hot, cold_celsius, hot_celsius = offset_drift(offset_runs)
    bound = larger(offset_bounds(list(drifts.values())))
    worst_sample = max(drifts, key=lambda sample: abs(drifts[sample]))
    facts.update({
        "offset_drift_uv_per_k": bound,
        "offset_drift_mean_uv_per_k": statistics.fmean(drifts.values()),
        "offset_drift_sigma_uv_per_k": statistics.stdev(drifts.values()),
        "offset_drift_worst_uv_per_k": drifts[worst_sample],
        "offset_drift_worst_sample": worst_sample,
        "offset_drift_samples": len(drifts),
    })
    for celsius in drift_temperatures:
        if celsius == CALIBRATION_CELSIUS:
            continue
        residual = bound * abs(celsius - CALIBRATION_CELSIUS)
        items[f"offset_drift_{temperature_key(celsius)}"] = Item(
            "offset_drift", residual, "uV", 1e-6 * abs(residual) / responsivity(celsius), celsius,
            f"{inputs.offset}, {cold} and {hot}, {len(drifts)} samples of one seed each")

    # noise at each record's corner, through the noise bandwidth of that corner's ac run
    for record in records:
        process, vdd, celsius = corners[record.corner]
        ac = find_nominal([drift_runs, gain_runs], (process, vdd, celsius))
        _, _, bandwidth = read_curve(ac.folder / "ac_curve.txt")
        key = temperature_key(celsius)
        facts[f"noise_bandwidth_{key}_mhz"] = bandwidth / 1e6
        facts[f"f3db_{key}_mhz"] = ac.figures["f3db_mhz"]
        facts[f"noise_bandwidth_{key}_ratio"] = bandwidth / (1e6 * ac.figures["f3db_mhz"])
        bands = {"readout": (BAND_START, READOUT_STOP), "wide": (BAND_START, bandwidth)}
        sensitivity = responsivity(celsius)
        for label, (start, stop) in bands.items():
            band_text = f"{start:g} to {stop:.4g} Hz"
            source = f"{record.path}, {band_text}"
            if label == "wide":
                source += f", noise bandwidth of {ac.folder}"
            for prefix, column in (("noise", "model_vn"), ("bias_noise", "model_bias_vn")):
                rms = record_rms(record, column, start, stop)
                items[f"{prefix}_{label}_{key}"] = Item(
                    f"{prefix}_{label}", rms * 1e6, "uV rms", rms / sensitivity, celsius,
                    f"{source}, {column}")
            density = math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * 2 * resistance(celsius))
            rms = density * math.sqrt(stop - start)
            items[f"bolometer_{label}_{key}"] = Item(
                f"bolometer_{label}", rms * 1e6, "uV rms", rms / sensitivity, celsius,
                f"2 x {resistance(celsius) / 1e3:.3g} kohm at {celsius:g} C, {band_text}")

    runs = [
        (inputs.gain, "ac", gain_runs, netlists(gain_runs, inputs.gain)),
        (inputs.drift, "ac", drift_runs, netlists(drift_runs, inputs.drift)),
        (inputs.offset, "offset", offset_runs, netlists(offset_runs, inputs.offset)),
    ]
    keys = {temperature_key(celsius): celsius for celsius in set(temperatures) | set(drift_temperatures)}
    return Budget(facts, items, runs, linearity, records, max(temperatures), keys,
                  corners[linearity.corner][2])
