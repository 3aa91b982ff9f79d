"""Copy a model record from its run folder into doc/records and draw its plot."""

import argparse
import csv
import shutil
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
IMAGES = ROOT / "doc" / "img"

FILES = {
    "linearity": ["linearity_dc.csv", "linearity_thd.csv"],
    "noise": ["noise_spectrum.csv"],
}


def rows(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table:
        raise SystemExit(f"{path}: no rows")
    return table


def column(table, name):
    return np.array([float(row[name]) if row[name] else np.nan for row in table])


def copy(folder, record, corner):
    copied = []
    for name in FILES[record]:
        source = folder / name
        if not source.is_file():
            raise SystemExit(f"{source}: no such file")
        target = RECORDS / f"{Path(name).stem}_{corner}.csv"
        shutil.copyfile(source, target)
        copied.append(target)
    return copied


def plot_linearity(transfer, distortion, corner):
    transfer = rows(transfer)
    distortion = rows(distortion)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3), dpi=100)

    # deviation from the straight line through the origin's slope
    output = column(transfer, "model_out_mv")
    error = column(transfer, "model_error_mv")
    transistor = column(transfer, "transistor_out_mv")
    line = output - error
    left.plot(output, error, label="model")
    left.plot(transistor, transistor - line, "--", label="transistors")
    # past the clipping the transistors' error runs off the frame
    left.set_ylim(-60, 60)
    left.set_xlabel("Differential output (mV)")
    left.set_ylabel("Error from a straight line (mV)")
    left.grid(True, linewidth=0.3)
    left.legend(fontsize=7)

    # THD against output amplitude
    for kind, style in (("model", "-"), ("transistor", "o")):
        chosen = [row for row in distortion if row["kind"] == kind]
        right.plot(column(chosen, "out_mvpp"), column(chosen, "thd_db"), style,
                   label="model" if kind == "model" else "transistors")
    right.axhline(-46, color="grey", linewidth=0.8)
    right.set_xlabel("Differential output (mVpp)")
    right.set_ylabel("THD at 10 kHz (dB)")
    right.grid(True, linewidth=0.3)
    right.legend(fontsize=7)
    figure.suptitle(f"Linearity at {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(IMAGES / f"linearity_{corner}.png")


def plot_noise(spectrum, corner):
    table = rows(spectrum)
    frequency = column(table, "freq_hz")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.loglog(frequency, 1e9 * column(table, "model_vn"), label="model")
    axes.loglog(frequency, 1e9 * column(table, "model_bias_vn"), label="model, bias sources")
    axes.loglog(frequency, 1e9 * column(table, "transistor_vn"), "o", markersize=4, label="transistors")
    axes.loglog(frequency, 1e9 * column(table, "transistor_bias_vn"), "s", markersize=3,
                label="transistors, bias sources")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/rtHz)")
    axes.set_title(f"Input-referred noise at {corner}, bolometers noiseless", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / f"noise_spectrum_{corner}.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(FILES))
    parser.add_argument("run", help="the bench's run folder, e.g. build/records/noise/spec/noise_spectrum/tt")
    parser.add_argument("corner")
    options = parser.parse_args()
    RECORDS.mkdir(parents=True, exist_ok=True)
    IMAGES.mkdir(parents=True, exist_ok=True)

    copied = copy(Path(options.run), options.record, options.corner)
    if options.record == "linearity":
        plot_linearity(*copied, options.corner)
    else:
        plot_noise(*copied, options.corner)
    for path in copied:
        print(path.relative_to(ROOT))


if __name__ == "__main__":
    main()
