"""Error budget of the channel in kelvin at the bolometer: python -m rebar_measure.budget"""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasureError
from .step import NOMINAL_GAIN_DB

# bolometer operating point
BIAS_CURRENT = 20e-6  # A
TCR = -0.02  # 1/K
BOLOMETER_OHMS = 10e3
SENSITIVITY = abs(BIAS_CURRENT * TCR * BOLOMETER_OHMS)  # V/K

BOLTZMANN = 1.380649e-23
CORNER_CELSIUS = {"tt": 27.0, "ss_hot": 85.0, "ff_hot": 85.0, "ss_cold": -20.0, "ff_cold": -20.0}

# bands and scene
BAND_START = 0.1  # Hz
LOW_BAND_STOP = 10.0  # Hz
SCENE_K = 10.0

VALUES_NAME = Path("spec") / "values.csv"
RECORD_COLUMNS = ["freq_hz", "model_vn", "model_bias_vn", "transistor_vn", "transistor_bias_vn"]
CORNER_LINE = re.compile(r"^#\s*corner\s*=\s*(?P<corner>\S+)\s*$")
SAMPLE_WHERE = re.compile(r"^(?P<corner>\S+) sample \d+$")


@dataclass
class Item:
    figure: float
    unit: str
    kelvin: float
    source: str


@dataclass
class Record:
    path: Path
    title: str
    corner: str
    frequency: list
    columns: dict


# signoff values

def read_values(run):
    """Rows of <run>/spec/values.csv, grouped by row name, numbers left as text."""
    path = Path(run) / VALUES_NAME
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    rows = {}
    try:
        with path.open(newline="") as stream:
            reader = csv.DictReader(stream)
            header = reader.fieldnames or []
            missing = [name for name in ("row", "where", "value", "unit") if name not in header]
            if missing:
                raise MeasureError(f"{path}: no {', '.join(missing)} column in the header")
            for entry in reader:
                rows.setdefault(entry["row"], []).append(
                    (reader.line_num, entry["where"], entry["value"], entry["unit"]))
    except (UnicodeDecodeError, csv.Error) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    return path, rows


def figures(values, name, unit):
    """[(where, number)] of one row name, each checked for its unit and parsed."""
    path, rows = values
    if name not in rows:
        raise MeasureError(f"{path}: no {name} row")

    found = []
    for line, where, text, given in rows[name]:
        if given != unit:
            raise MeasureError(f"{path}:{line}: {name} at {where!r} is in {given!r}, not {unit}")
        try:
            number = float(text)
        except (TypeError, ValueError):
            number = math.nan
        if not math.isfinite(number):
            raise MeasureError(f"{path}:{line}: {name} at {where!r} is {text!r}, not a number")
        found.append((where, number))
    return found


def at_corner(values, name, unit, corner):
    path = values[0]
    matches = [number for where, number in figures(values, name, unit) if where == corner]
    if len(matches) != 1:
        count = "no" if not matches else f"{len(matches)}"
        raise MeasureError(f"{path}: {count} {name} row at corner {corner}")
    return matches[0]


# noise record

def read_record(path):
    """The model noise run's record: its title comment, corner and columns in V/rtHz.

    Transistor cells may be empty and are kept as None. Model cells must hold numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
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
    corner = corners[0]
    if corner not in CORNER_CELSIUS:
        raise MeasureError(f"{path}: unknown corner {corner!r}")
    title = lines[0].lstrip("#").strip()

    reader = csv.reader(lines[comments:])
    header = [name.strip() for name in next(reader, [])]
    if header != RECORD_COLUMNS:
        raise MeasureError(f"{path}: header is {','.join(header)!r}, not {','.join(RECORD_COLUMNS)!r}")

    frequency = []
    columns = {name: [] for name in RECORD_COLUMNS[1:]}
    for number, cells in enumerate(reader, comments + 2):
        if not cells:
            continue
        if len(cells) != len(RECORD_COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(cells)} cells, not {len(RECORD_COLUMNS)}")
        parsed = []
        for name, text in zip(RECORD_COLUMNS, cells):
            text = text.strip()
            if not text and name.startswith("transistor"):
                parsed.append(None)
                continue
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"{path}:{number}: {name} is {text!r}, not a number of zero or more")
            parsed.append(value)

        if frequency and not parsed[0] > frequency[-1]:
            raise MeasureError(f"{path}:{number}: frequency {parsed[0]:g} Hz does not rise")
        if not parsed[0] > 0:
            raise MeasureError(f"{path}:{number}: frequency {parsed[0]:g} Hz is not positive")
        frequency.append(parsed[0])
        for name, value in zip(RECORD_COLUMNS[1:], parsed[1:]):
            columns[name].append(value)

    if len(frequency) < 2:
        raise MeasureError(f"{path}: fewer than two frequencies")
    return Record(path, title, corner, frequency, columns)


# integration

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


def gain_error_k(delta_db, scene_k):
    return scene_k * abs(10.0 ** (delta_db / 20.0) - 1.0)


# items

def worst_gain(rows, scene_k):
    """(delta in dB, kelvin, where) of the row with the largest error in kelvin.

    We rank in kelvin, not in dB, because a gain high by x dB costs more than one low by x dB.
    """
    worst = None
    for where, delta in rows:
        kelvin = gain_error_k(delta, scene_k)
        if worst is None or kelvin > worst[1]:
            worst = (delta, kelvin, where)
    return worst


def budget(run, noise, scene_k=SCENE_K):
    """Every item of the budget, keyed by its printed name, in kelvin at the input."""
    if not (math.isfinite(scene_k) and scene_k > 0):
        raise MeasureError(f"scene of {scene_k} K is not a positive temperature")
    values = read_values(run)
    record = read_record(noise)
    run_name = str(run)
    items = {}

    # untrimmed offset
    where, offset_mv = max(figures(values, "offset", "mV"), key=lambda row: abs(row[1]))
    items["offset_mk"] = Item(offset_mv, "mV", abs(offset_mv) * 1e-3 / SENSITIVITY,
                              f"{run_name}, offset at {where}")

    # channel and bias noise
    bandwidth_mhz = at_corner(values, "bandwidth", "MHz", record.corner)
    bands = {
        "lf": (BAND_START, LOW_BAND_STOP),
        "band": (BAND_START, math.pi / 2 * bandwidth_mhz * 1e6),
    }
    noise_items = {}
    for label, (start, stop) in bands.items():
        span = f"{start:g} to {stop:.4g} Hz"
        for prefix, column in (("noise", "model_vn"), ("bias_noise", "model_bias_vn")):
            rms = record_rms(record, column, start, stop)
            noise_items[f"{prefix}_{label}_mk"] = Item(
                rms * 1e6, "uV rms", rms / SENSITIVITY, f"{record.title}, {column}, {span}")

    # gain over the box
    path = values[0]
    rows = [(where, gain - NOMINAL_GAIN_DB) for where, gain in figures(values, "gain", "dB")]
    rows += [(where, gain - NOMINAL_GAIN_DB)
             for where, gain in figures(values, "gain_supply_ends", "dB")]
    delta, kelvin, where = worst_gain(rows, scene_k)
    gain_box = Item(delta, "dB", kelvin, f"{run_name}, gain at {where}")

    # gain from mismatch
    corner_gain = {}
    for where, gain in figures(values, "gain", "dB"):
        if where in corner_gain:
            raise MeasureError(f"{path}: two gain rows at corner {where}")
        corner_gain[where] = gain
    rows = []
    for where, gain in figures(values, "gain_mismatch", "dB"):
        match = SAMPLE_WHERE.match(where)
        if not match:
            raise MeasureError(f"{path}: gain_mismatch at {where!r} names no 'CORNER sample N'")
        if match["corner"] not in corner_gain:
            raise MeasureError(f"{path}: no gain row at corner {match['corner']} for gain_mismatch")
        rows.append((where, gain - corner_gain[match["corner"]]))
    delta, kelvin, where = worst_gain(rows, scene_k)
    gain_mismatch = Item(delta, "dB", kelvin, f"{run_name}, gain_mismatch at {where}")

    # bolometer pair, two resistors in series
    celsius = CORNER_CELSIUS[record.corner]
    density = math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * 2 * BOLOMETER_OHMS)
    bolometer = {}
    for label, (start, stop) in bands.items():
        rms = density * math.sqrt(stop - start)
        bolometer[f"bolometer_{label}_mk"] = Item(
            rms * 1e6, "uV rms", rms / SENSITIVITY,
            f"2 x {BOLOMETER_OHMS / 1e3:g} kohm at {celsius:g} C ({record.corner}), "
            f"{start:g} to {stop:.4g} Hz")

    items["noise_lf_mk"] = noise_items["noise_lf_mk"]
    items["noise_band_mk"] = noise_items["noise_band_mk"]
    items["gain_box_mk"] = gain_box
    items["gain_mismatch_mk"] = gain_mismatch
    items["bias_noise_lf_mk"] = noise_items["bias_noise_lf_mk"]
    items["bias_noise_band_mk"] = noise_items["bias_noise_band_mk"]

    # The bias noise is a share of model_vn already, so the channel total is model_vn alone.
    for label in bands:
        channel = items[f"noise_{label}_mk"]
        items[f"noise_total_{label}_mk"] = Item(
            channel.figure, channel.unit, channel.kelvin, f"noise_{label}_mk, bias share included")

    items.update(bolometer)
    return items


# report

LABELS = {
    "offset_mk": "Untrimmed offset, 3 sigma",
    "noise_lf_mk": "Channel noise, 0.1 to 10 Hz",
    "noise_band_mk": "Channel noise, readout band",
    "gain_box_mk": "Gain error over the corners and supply ends",
    "gain_mismatch_mk": "Gain error from mismatch",
    "bias_noise_lf_mk": "Bias sources' noise, 0.1 to 10 Hz",
    "bias_noise_band_mk": "Bias sources' noise, readout band",
    "noise_total_lf_mk": "Channel noise total, 0.1 to 10 Hz",
    "noise_total_band_mk": "Channel noise total, readout band",
    "bolometer_lf_mk": "Bolometers' own noise, 0.1 to 10 Hz",
    "bolometer_band_mk": "Bolometers' own noise, readout band",
}


def markdown(items, run, noise, scene_k):
    lines = [
        "# Error budget at the input",
        "",
        f"Typed out by `make budget` (python -m rebar_measure.budget) from the sign-off run in {run} "
        f"and the model noise record {noise}. Do not edit by hand.",
        "",
        f"Every figure is referred to the bolometer through {SENSITIVITY * 1e3:g} mV/K "
        f"({BIAS_CURRENT * 1e6:g} uA times {TCR * 100:g} %/K times {BOLOMETER_OHMS / 1e3:g} kohm). "
        f"The gain items are taken on a {scene_k:g} K scene.",
        "",
        "| Item | Figure | mK | Source |",
        "|---|---|---|---|",
    ]
    for name, item in items.items():
        label = LABELS.get(name, name)
        lines.append(f"| {label} | {item.figure:.4g} {item.unit} | {item.kelvin * 1e3:.4g} | {item.source} |")
    lines += [
        "",
        "The noise totals hold the channel noise alone, because the bias noise is part of it. "
        "The bolometer noise is listed for comparison and is not added to the channel.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m rebar_measure.budget",
        description="Print the channel's error budget in mK at the bolometer.")
    parser.add_argument("--run", required=True, help="signoff run folder, e.g. build/signoff/rebar")
    parser.add_argument("--noise", required=True, help="noise record of the model noise run (CSV)")
    parser.add_argument("--scene-k", type=float, default=SCENE_K,
                        help=f"scene temperature span for the gain items in K (default {SCENE_K:g})")
    parser.add_argument("--markdown", help="also write the budget as a markdown table to this file")
    options = parser.parse_args(argv)

    try:
        items = budget(options.run, options.noise, options.scene_k)
        if options.markdown:
            Path(options.markdown).write_text(markdown(items, options.run, options.noise, options.scene_k))
    except (MeasureError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1

    for name, item in items.items():
        print(f"{name} = {item.kelvin * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
