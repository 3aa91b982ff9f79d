"""Model bench: python -m rebar_measure.model_bench [--agree tt,ss_hot]"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import ac_post, thd_post
from .errors import MeasureError, existing_file
from .distortion import harmonic_distortion
from .figures import parse_figures
from .noise_share import contributions
from .post import run
from .raw import read_traces

ROOT = Path(__file__).resolve().parent.parent
BLOCK_DECKS = ROOT / "bench" / "model"
CHANNEL_DECKS = ROOT / "bench"
MODEL_WRAPPER = ROOT / "model" / "rebar_channel.spice"
WIRING = [ROOT / "circuit" / "rebar_gain.spice", ROOT / "circuit" / "rebar_channel.spice"]
WIRING_NAMES = [path.name for path in WIRING]

TOKEN = re.compile(r"\$[A-Z_]+")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)

# the gain stage's sine and its record's traces
SINE = 10e3
STAGE_TRACES = ["v(gp)", "v(gn)", "v(bolo_act)", "v(bolo_blind)"]

# Both blocks' reactances are taken near the channel's -3 dB frequency (2.7 to 3.7 MHz over the
# corners), because neither the composite load nor the follower input is a plain L or C there.
STAGE_PROBE = 3e6

# the follower's DC sweep spans the outputs of a 300 mV differential swing and a margin
FOLLOWER_SWEEP = 0.16
LOAD = 2e-12

# the noise fit stops below the channel's poles
FIT_BAND = (1.0, 100e3)

# instances of the block decks: the amplifier, and the bias sources shown apart
AMPLIFIER_BLOCKS = ("xgain",)
BIAS_BLOCKS = ("xbias", "xbolo")
FOLLOWER_BLOCKS = ("xfol",)


# running ngspice

def fill(template, tokens):
    """Replace each $NAME of a deck template; a name left over is an error."""
    text = template
    for name, value in tokens.items():
        text = text.replace(f"${name}", str(value))
    left = sorted(set(TOKEN.findall(text)))
    if left:
        raise MeasureError(f"deck template leaves {', '.join(left)} unset")
    return text


def read_figures(log, names):
    """The figures printed in a run's log, with names read in either case."""
    return parse_figures(log, names, fold_case=True)


def simulate(folder, name, deck):
    """Run one deck in folder/name and return that folder and its log.

    ngspice exits 0 after a failed control line, so an error line in the log fails the run too.
    """
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work,
                                capture_output=True, text=True, timeout=1800)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice timed out") from None
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}")
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise MeasureError(f"{name}: {errors[0]}")
    return work, log


def read_columns(path, count=None):
    """A wrdata file without names, as an array of its rows."""
    path = existing_file(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.size == 0 or (count and data.shape[1] != count):
        raise MeasureError(f"{path}: expected {count} columns of numbers")
    return data


def read_named(path):
    """A wrdata file written with wr_vecnames and wr_singlescale, as {name: column}."""
    path = existing_file(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    try:
        rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a row is not numbers") from None
    # "all" holds the scale too, so it comes twice, as identical columns
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names for {rows.shape[-1]} columns")
    return {name: rows[:, index] for index, name in enumerate(names)}


# fits

def load_reactance(resistance, conductance, susceptance, frequency):
    """L and C of a load (R + sL) || C from its admittance at one frequency.

    The diode-connected composite load has an inductive output, which an R || C misses.
    """
    omega = 2 * math.pi * frequency
    if resistance <= 0 or conductance <= 0:
        raise MeasureError("the stage's output resistance or conductance is not positive")
    square = resistance / conductance - resistance ** 2
    if square < 0:
        raise MeasureError("the stage's output conductance at the probe exceeds 1/R")
    inductance = math.sqrt(square) / omega
    capacitance = (susceptance + omega * inductance / (resistance / conductance)) / omega
    if capacitance < 0:
        raise MeasureError("the stage's output capacitance is negative")
    return inductance, capacitance


def bootstrap(conductance, lag, frequency):
    """The follower input capacitance that its own output bootstraps.

    A capacitance Cb to a node that follows the input by A draws s Cb (1 - A), whose real part
    omega Cb Im(A) is negative while the output lags. conductance and lag are the input
    admittance's real part and Im(A), both at frequency.
    """
    if lag >= 0:
        raise MeasureError("the follower's output does not lag its input at the probe")
    capacitance = conductance / (2 * math.pi * frequency * lag)
    if capacitance <= 0:
        raise MeasureError("the follower's input conductance at the probe is not negative")
    return capacitance


def polynomial(x, y):
    """Least-squares y = c1 x + c2 x^2 + c3 x^3 through the origin, as (c1, c2, c3)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 6:
        raise MeasureError("too few points for a cubic fit")
    basis = np.column_stack([x, x * x, x ** 3])
    (c1, c2, c3), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return c1, c2, c3


def white_flicker(frequency, density, band=FIT_BAND):
    """Fit vn^2 = white^2 + k/f^a to a spectrum in V/rtHz, by relative error.

    Returns (white, k, a). The exponent is searched on a grid; white^2 and k, for each a,
    by linear least squares with both kept at or above zero.
    """
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    keep = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if keep.sum() < 4:
        raise MeasureError("too few noise points in the fit band")
    if np.any(power[keep] <= 0) or not np.all(np.isfinite(power[keep])):
        raise MeasureError("a noise density in the fit band is not positive")
    frequency = frequency[keep]
    power = power[keep]

    best = None
    for exponent in np.arange(0.5, 1.5005, 0.002):
        basis = np.column_stack([np.ones_like(frequency), frequency ** -exponent]) / power[:, None]
        (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
        white = max(white, 0.0)
        flicker = max(flicker, 0.0)
        residual = np.sum(((white + flicker * frequency ** -exponent) / power - 1) ** 2)
        if best is None or residual < best[0]:
            best = (residual, white, flicker, exponent)
    _, white, flicker, exponent = best
    return math.sqrt(white), flicker, float(exponent)


def device_power(table, blocks):
    """Output noise power of the devices under each group of instances.

    table: {name: column} of a swept .noise with its device spectra; blocks: {group: paths},
    each path an instance such as xchan.xbias.
    The devices of every instance must add up to onoise_spectrum within 2 %.
    """
    frequency = table.get("frequency")
    if frequency is None or "onoise_spectrum" not in table:
        raise MeasureError("the noise table has no frequency or onoise_spectrum")
    power = {group: np.zeros_like(frequency) for group in blocks}
    for index in range(len(frequency)):
        values = {name: column[index] for name, column in table.items()}
        devices = contributions(values)
        for path, density in devices.items():
            for group, paths in blocks.items():
                if any(path.startswith(f"{inside}.") for inside in paths):
                    power[group][index] += density * density
        summed = math.sqrt(sum(density * density for density in devices.values()))
        total = table["onoise_spectrum"][index]
        if total <= 0 or abs(summed / total - 1) > 0.02:
            raise MeasureError(f"devices add up to {summed:.4g} V/rtHz at {frequency[index]:g} Hz, "
                               f"onoise_spectrum is {total:.4g}")
    return frequency, power


# block runs

def input_offset(gp, gn, gain):
    """The model's vos, which it adds at its input, from the stage's output offset gp - gn."""
    return (gp - gn) / gain


def gain_stage(folder, tokens):
    template = (BLOCK_DECKS / "gain_stage.sp").read_text()
    tokens = {**tokens, "PROBE_HZ": f"{STAGE_PROBE:g}"}
    work, log = simulate(folder, "gain_stage", fill(template, tokens))
    figures = read_figures(log, ["idd_ua", "ibolo_ua", "iref_v", "gp_v", "gn_v", "gain_1k",
                                 "cin_ff", "rstage_ohm", "ystage_re", "ystage_im"])
    referred = read_columns(work / "gain_noise_pins.txt", 2)
    table = read_named(work / "gain_noise.txt")
    if not np.allclose(referred[:, 0], table["frequency"], rtol=1e-6):
        raise MeasureError("gain_stage: the gain and noise grids differ")
    frequency, power = device_power(table, {"amplifier": AMPLIFIER_BLOCKS, "bias": BIAS_BLOCKS})
    amplifier = np.sqrt(power["amplifier"]) / referred[:, 1]
    bias = np.sqrt(power["bias"]) / referred[:, 1]

    offset = input_offset(figures["gp_v"], figures["gn_v"], figures["gain_1k"])
    inductance, capacitance = load_reactance(figures["rstage_ohm"], figures["ystage_re"],
                                             figures["ystage_im"], STAGE_PROBE)

    # third-order term from the 10 kHz record: a3/a1 = 4 (H3/H1) / A^2 at input amplitude A
    time, traces = read_traces(work / "gain_thd.raw", STAGE_TRACES)
    output = harmonic_distortion(time, traces["v(gp)"] - traces["v(gn)"], SINE)
    pins = harmonic_distortion(time, traces["v(bolo_act)"] - traces["v(bolo_blind)"], SINE)
    amplitude = pins.fundamental_vpp / 2
    return {
        **figures,
        "cubic": 4 * output.third / amplitude ** 2,
        "lstage": inductance,
        "cstage": capacitance,
        "vos": offset,
        "noise_frequency": frequency,
        "noise_amplifier": amplifier,
        "noise_bias": bias,
    }


def follower(folder, tokens, input_dc):
    template = (BLOCK_DECKS / "follower.sp").read_text()
    tokens = {**tokens, "VIN_DC": f"{input_dc:.6f}",
              "VIN_LOW": f"{input_dc - FOLLOWER_SWEEP:.6f}",
              "VIN_HIGH": f"{input_dc + FOLLOWER_SWEEP:.6f}", "PROBE_HZ": f"{STAGE_PROBE:g}"}
    work, log = simulate(folder, "follower", fill(template, tokens))
    figures = read_figures(log, ["out_v", "idd_ua", "follow_1k", "cin_ff", "yin_re", "follow_im",
                                 "f3db_hz", "rout_ohm"])
    transfer = read_columns(work / "follower_dc.txt", 4)
    table = read_named(work / "follower_noise.txt")

    # the follower's own devices, at its output
    frequency, power = device_power(table, {"own": FOLLOWER_BLOCKS})

    slope, square, cube = polynomial(transfer[:, 1] - input_dc, transfer[:, 3] - figures["out_v"])
    return {**figures, "square": square, "cubic": cube / slope,
            "bootstrap": bootstrap(figures["yin_re"], figures["follow_im"], STAGE_PROBE),
            "noise_frequency": frequency, "noise_output": np.sqrt(power["own"])}


def parameters(stage, buffer):
    """The model card's parameters from the gain-stage and follower runs."""
    if not np.allclose(stage["noise_frequency"], buffer["noise_frequency"], rtol=1e-6):
        raise MeasureError("the block decks' noise grids differ")

    # two followers, uncorrelated, referred through the stage and a follower to the pins
    followers = math.sqrt(2) * buffer["noise_output"] / abs(stage["gain_1k"] * buffer["follow_1k"])
    amplifier = np.hypot(stage["noise_amplifier"], followers)
    white, flicker, exponent = white_flicker(stage["noise_frequency"], amplifier)
    bias_white, bias_flicker, bias_exponent = white_flicker(stage["noise_frequency"],
                                                            stage["noise_bias"])

    rout = buffer["rout_ohm"]
    output_cap = max(0.0, 1 / (2 * math.pi * rout * buffer["f3db_hz"]) - LOAD)
    return {
        "idd": 1e-6 * (stage["idd_ua"] - 2 * stage["ibolo_ua"] + 2 * buffer["idd_ua"]),
        "riref": stage["iref_v"] / 10e-6,
        "ibolo": 1e-6 * stage["ibolo_ua"],
        "cin": 1e-15 * stage["cin_ff"],
        "gain": stage["gain_1k"],
        "cubic": stage["cubic"],
        "vos": stage["vos"],
        "rstage": stage["rstage_ohm"],
        "lstage": stage["lstage"],
        "cstage": stage["cstage"] + 1e-15 * buffer["cin_ff"],
        "cbootstrap": buffer["bootstrap"],
        "follow": buffer["follow_1k"],
        "follow_square": buffer["square"],
        "follow_cubic": buffer["cubic"],
        "vocm": buffer["out_v"],
        "rout": rout,
        "cout": output_cap,
        "vn_white": white,
        "kf_flicker": flicker,
        "af_flicker": exponent,
        "vb_white": bias_white,
        "kb_flicker": bias_flicker,
        "ab_flicker": bias_exponent,
    }


def model_card(values):
    # adding 0.0 turns a negative zero into a plain one
    lines = [f"+ {name}={value + 0.0:.6g}" for name, value in values.items()]
    return ".model rebar_model rebar\n" + "\n".join(lines) + "\n"


# channel runs

def absolute_include(line, folder):
    """An .include line with its path made absolute, since the deck runs in another folder."""
    words = line.split(maxsplit=1)
    if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
        return f".include {(folder / words[1]).resolve()}"
    return line


def without_inner_nodes(lines):
    """Lines that reach into xchan, and the control lines that use what they set, dropped."""
    dropped, kept = set(), []
    for line in lines:
        words = set(re.findall(r"\w+", line.lower()))
        if "xchan." in line.lower() or words & dropped:
            assignment = re.match(r"^\s*let\s+(\w+)\s*=", line, re.IGNORECASE)
            if assignment:
                dropped.add(assignment[1].lower())
            continue
        kept.append(line)
    return kept


def channel_deck(bench, kind, tokens, card=None):
    """A channel bench with its header, and the transistor or the model channel.

    bench: a path under bench/. Its two wiring includes are replaced and its $NAME tokens
    filled. For the model, lines that reach into the transistor channel's inner nodes (the
    stress sources) are dropped, as those nodes do not exist.
    """
    lines = fill((CHANNEL_DECKS / bench).read_text(), tokens).splitlines()
    wiring = [line for line in lines
              if line.startswith(".include ") and Path(line.split()[1]).name in WIRING_NAMES]
    if [Path(line.split()[1]).name for line in wiring] != WIRING_NAMES:
        raise MeasureError(f"{bench}: its wiring includes are not the expected two")

    head = [lines[0], f".include {tokens['SIGNOFF_HEADER']}"]
    body = [absolute_include(line, (CHANNEL_DECKS / bench).parent) for line in lines[1:] if line not in wiring]
    if kind == "transistor":
        head += [f".include {tokens['SIGNOFF_NETLIST']}"] + [f".include {path}" for path in WIRING]
    else:
        head += [card.rstrip("\n"), f".include {MODEL_WRAPPER}"]
        body = without_inner_nodes(body)
    return "\n".join(head + body) + "\n"


def on_both(folder, bench, tokens, card, measure):
    """Run one channel bench on the transistor and on the model channel.

    measure(work, log) takes each run's figures. Returns (transistor, model).
    """
    found = {}
    for kind in ("transistor", "model"):
        work, log = simulate(folder, f"{Path(bench).stem}_{kind}", channel_deck(bench, kind, tokens, card))
        found[kind] = measure(work, log)
    return found["transistor"], found["model"]


def compare(folder, tokens, card, agree):
    transistor, model = on_both(folder, "ac.sp", tokens, card, lambda work, log: ac_post.measure(work))
    figures = {
        "gain_err_db": model["gain_db"] - transistor["gain_db"],
        "gain_db": transistor["gain_db"],
        "model_gain_db": model["gain_db"],
        "f3db_err_pct": 100 * (model["f3db_mhz"] / transistor["f3db_mhz"] - 1),
    }
    if not agree:
        return figures

    transistor, model = on_both(folder, "noise.sp", tokens, card,
                                lambda work, log: read_figures(log, ["vn_1k", "vn_100k"]))
    for point in ("vn_1k", "vn_100k"):
        figures[f"{point}_err_pct"] = 100 * (model[point] / transistor[point] - 1)
        figures[f"model_{point}"] = model[point]

    transistor, model = on_both(folder, "thd.sp", tokens, card, lambda work, log: thd_post.measure(work))
    figures["hd3_err_db"] = model["hd3_db"] - transistor["hd3_db"]
    figures["hd3_db"] = transistor["hd3_db"]
    figures["model_hd3_db"] = model["hd3_db"]
    return figures


def environment():
    names = {"SIGNOFF_DIR": None, "SIGNOFF_HEADER": None, "SIGNOFF_NETLIST": None,
             "SIGNOFF_CORNER": None}
    for name in names:
        names[name] = os.environ.get(name)
        if not names[name]:
            raise MeasureError(f"{name} is not set")
    return names


def characterise(settings):
    """Block runs, then the model card written into the run's folder."""
    folder = Path(settings["SIGNOFF_DIR"])
    tokens = {"SIGNOFF_HEADER": settings["SIGNOFF_HEADER"],
              "SIGNOFF_NETLIST": settings["SIGNOFF_NETLIST"], "ROOT": ROOT}
    stage = gain_stage(folder, tokens)
    buffer = follower(folder, tokens, stage["gp_v"])
    values = parameters(stage, buffer)
    card = model_card(values)
    (folder / "rebar_model.spice").write_text(card)
    return folder, tokens, values, card


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m rebar_measure.model_bench",
        description="Set the channel model from block runs at $SIGNOFF_CORNER and compare it "
                    "with the transistor channel.")
    parser.add_argument("--agree", default="tt,ss_hot",
                        help="corners that also compare noise and HD3 (default tt,ss_hot)")
    options = parser.parse_args(argv)

    def measure(folder):
        settings = environment()
        _, tokens, values, card = characterise(settings)
        agree = settings["SIGNOFF_CORNER"] in options.agree.split(",")
        return {**compare(folder, tokens, card, agree), "vocm_v": values["vocm"]}

    return run("model_bench", measure)


if __name__ == "__main__":
    sys.exit(main())
