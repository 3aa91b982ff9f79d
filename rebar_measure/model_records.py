"""Long records of the channel model: python -m rebar_measure.model_records linearity|noise"""

import argparse
import sys

import numpy as np

from .distortion import harmonic_distortion
from .errors import MeasureError
from .model_bench import (BIAS_BLOCKS, channel_deck, characterise, device_power, environment,
                          model_card, read_columns, read_named, simulate)
from .post import run
from .raw import read_traces

SINE = 10e3

# differential output of the line-error figure, the DC transfer's reach past the channel's
# clipping (the budget takes its linear range from the record), and the THD points in mVpp
SWING = 0.3
RECORD_SWING = 1.2
MODEL_POINTS = [50, 100, 200, 300, 400, 500, 600]
TRANSISTOR_POINTS = [200, 400, 600]

# noise grids: the model from 0.1 Hz, the transistors at fewer points from 1 Hz
MODEL_GRID = {"POINTS": 10, "START": 0.1}
TRANSISTOR_GRID = {"POINTS": 2, "START": 1}
CHANNEL = "xchan"

SUMMARY = {"1": 1.0, "10": 10.0, "1k": 1e3, "100k": 1e5}

# model parameters of the amplifier's own noise, zeroed to leave the bias sources alone
AMPLIFIER_NOISE = ("vn_white", "kf_flicker")


def total_gain(values):
    return abs(values["gain"] * values["follow"])


def header(settings, record, target):
    return [f"# {record} record of the REBAR channel model, written by rebar_measure.model_records "
            f"under make {target}: signoff sim signoff/rebar.toml {record} --corner {settings['SIGNOFF_CORNER']}",
            f"# corner = {settings['SIGNOFF_CORNER']}",
            "# model parameters from the gain-stage and follower runs of that command; "
            "transistor figures from the channel with the drawn blocks extracted"]


def line_error(vd, vout):
    """Departure of a DC transfer from the straight line of its slope at the origin.

    The slope is fitted over the middle tenth of the sweep, where the cubic term is negligible.
    """
    vd = np.asarray(vd, float)
    vout = np.asarray(vout, float)
    if len(vd) < 21 or np.any(np.diff(vd) <= 0) or not vd[0] < 0 < vd[-1]:
        raise MeasureError("the DC transfer must rise through zero in at least 21 points")
    middle = np.abs(vd) <= 0.1 * max(-vd[0], vd[-1])
    if middle.sum() < 3:
        raise MeasureError("too few DC points near zero")
    slope = np.polyfit(vd[middle], vout[middle], 1)[0]
    return vout - (np.interp(0.0, vd, vout) + slope * vd)


def merge_spectra(frequency, model, model_bias, transistor, transistor_bias):
    """CSV rows of the noise record, the transistor points on the model's grid.

    transistor and transistor_bias are {frequency: density}; each of their frequencies must
    fall on the model's grid.
    """
    rows = ["freq_hz,model_vn,model_bias_vn,transistor_vn,transistor_bias_vn"]
    matched = 0
    for point, vn, bias in zip(frequency, model, model_bias):
        near = [key for key in transistor if abs(key / point - 1) < 1e-6]
        if near:
            matched += 1
            rows.append(f"{point:.6g},{vn:.6g},{bias:.6g},{transistor[near[0]]:.6g},"
                        f"{transistor_bias[near[0]]:.6g}")
        else:
            rows.append(f"{point:.6g},{vn:.6g},{bias:.6g},,")
    if matched != len(transistor):
        raise MeasureError("the transistor grid does not fall on the model grid")
    return rows


def linearity(settings):
    folder, tokens, values, card = characterise(settings)
    gain = total_gain(values)

    # DC transfer out past the clipping
    span = RECORD_SWING / (2 * gain)
    sweep = {**tokens, "SPAN": f"{span:.6g}", "STEP": f"{span / 400:.6g}"}
    transfer = {}
    for kind in ("model", "transistor"):
        work, _ = simulate(folder, f"dc_{kind}", channel_deck("model/linearity_dc.sp", kind, sweep, card))
        data = read_columns(work / "linearity_dc.txt", 4)
        transfer[kind] = (data[:, 1], data[:, 3])

    vd, vout = transfer["model"]
    error = line_error(vd, vout)
    rows = ["input_mv,model_out_mv,model_error_mv,transistor_out_mv"]
    transistor_out = np.interp(vd, *transfer["transistor"])
    for point, out, miss, other in zip(vd, vout, error, transistor_out):
        rows.append(f"{1e3 * point:.5f},{1e3 * out:.4f},{1e3 * miss:.5f},{1e3 * other:.4f}")
    (folder / "linearity_dc.csv").write_text("\n".join(header(settings, "linearity", "linearity") + rows) + "\n")

    # THD against amplitude
    rows = ["kind,target_mvpp,out_mvpp,thd_db,hd3_db"]
    figures = {}
    for kind, points in (("model", MODEL_POINTS), ("transistor", TRANSISTOR_POINTS)):
        for target in points:
            amplitude = {**tokens, "AMPLITUDE": f"{1e-3 * target / (4 * gain):.6g}"}
            work, _ = simulate(folder, f"thd_{kind}_{target}",
                               channel_deck("model/thd_point.sp", kind, amplitude, card))
            time, traces = read_traces(work / "thd.raw", ["v(outp)", "v(outn)"])
            result = harmonic_distortion(time, traces["v(outp)"] - traces["v(outn)"], SINE)
            rows.append(f"{kind},{target},{1e3 * result.fundamental_vpp:.2f},"
                        f"{result.thd_db:.2f},{result.hd3_db:.2f}")
            if target == 400:
                figures[f"{kind}_thd_400_db"] = result.thd_db
    (folder / "linearity_thd.csv").write_text("\n".join(header(settings, "linearity", "linearity") + rows) + "\n")

    inside = np.abs(vout - np.interp(0.0, vd, vout)) <= SWING
    figures["model_error_300mv_mv"] = 1e3 * np.max(np.abs(error[inside]))
    return figures


def spectrum(folder, kind, tokens, card, grid):
    settings = {**tokens, **{name: str(value) for name, value in grid.items()}}
    work, _ = simulate(folder, f"noise_{kind}", channel_deck("model/noise_spectrum.sp", kind, settings, card))
    gain = read_columns(work / "spectrum_gain.txt", 2)
    table = read_named(work / "spectrum_noise.txt")
    if not np.allclose(gain[:, 0], table["frequency"], rtol=1e-6):
        raise MeasureError(f"noise_{kind}: the gain and noise grids differ")
    return table, gain[:, 1]


def noise(settings):
    folder, tokens, values, card = characterise(settings)

    # model, whole and with its amplifier noise zeroed
    table, gain = spectrum(folder, "model", tokens, card, MODEL_GRID)
    frequency = table["frequency"]
    model = table["onoise_spectrum"] / gain
    quiet = model_card({**values, **{name: 0.0 for name in AMPLIFIER_NOISE}})
    bias_table, bias_gain = spectrum(folder, "model_bias", tokens, quiet, MODEL_GRID)
    model_bias = bias_table["onoise_spectrum"] / bias_gain

    # transistors, with the bias sources' devices apart
    table, gain = spectrum(folder, "transistor", tokens, card, TRANSISTOR_GRID)
    bias_paths = tuple(f"{CHANNEL}.{block}" for block in BIAS_BLOCKS)
    _, power = device_power(table, {"bias": bias_paths})
    transistor = dict(zip(table["frequency"], table["onoise_spectrum"] / gain))
    transistor_bias = dict(zip(table["frequency"], np.sqrt(power["bias"]) / gain))

    rows = merge_spectra(frequency, model, model_bias, transistor, transistor_bias)
    (folder / "noise_spectrum.csv").write_text("\n".join(header(settings, "noise_spectrum", "noise-spectrum") + rows) + "\n")

    figures = {}
    for label, point in SUMMARY.items():
        key = [key for key in transistor if abs(key / point - 1) < 1e-6][0]
        figures[f"model_vn_{label}_nv"] = 1e9 * model[np.argmin(np.abs(frequency / point - 1))]
        figures[f"transistor_vn_{label}_nv"] = 1e9 * transistor[key]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m rebar_measure.model_records",
        description="Set the channel model at $SIGNOFF_CORNER and write one long record.")
    parser.add_argument("record", choices=["linearity", "noise"])
    options = parser.parse_args(argv)
    record = linearity if options.record == "linearity" else noise
    return run("model_records", lambda folder: record(environment()))


if __name__ == "__main__":
    sys.exit(main())
