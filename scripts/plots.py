"""Draw the datasheet's plots from the ac and step benches of a signoff run."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def load(path):
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    return np.loadtxt(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run folder, e.g. build/signoff/rebar")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img"))
    options = parser.parse_args()
    spec = Path(options.run) / "spec"
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    # gain against frequency, every corner
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        data = load(spec / "ac" / corner / "ac_curve.txt")
        axes.semilogx(data[:, 0], data[:, 1], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain from the sources (dB)")
    axes.set_ylim(0, 30)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "ac_gain.png")

    # -2 % step of the active bolometer at tt
    data = load(spec / "step" / "tt" / "step_wave.txt")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(1e6 * data[:, 0], 1e3 * data[:, 3], label="outp - outn")
    axes.plot(1e6 * data[:, 0], 1e3 * 10 ** (26 / 20) * data[:, 1], "--", label="20 x (bolo_act - bolo_blind)")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Differential voltage (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "step_tt.png")


if __name__ == "__main__":
    main()
