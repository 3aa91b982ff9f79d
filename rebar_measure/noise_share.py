"""Each block's share of the channel noise, from the noise bench's `print all` files.

ngspice's plot of a one-point .noise run holds onoise_spectrum (V/rtHz at the output) and,
for each device, its total contribution in V/rtHz beside its parts:
    onoise.m.<path>.msky130_...            a MOS total; parts add .1overf, .id, .rd, ...
    onoise_r.<path>.rbody / .rhead         a kit resistor's body and head; parts add _thermal, _1overf
    onoise_<name>                          a top-level resistor; parts add _thermal, _1overf
Contributions are uncorrelated, so a block's share is the root of the sum of its squares.

Run as the noise bench's post script (python3 -m rebar_measure.noise_share). It reads
noise_1k.txt and noise_100k.txt, and the pin-to-pin gains gain_1k and gain_100k that the
deck printed into run.log, all in $SIGNOFF_DIR, and prints each block's input-referred share in
nV/rtHz, the bolometer sources' share first.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from .errors import MeasureError, existing_file
from .figures import read_log

MOS_TOTAL = re.compile(r"^onoise\.m\.(?P<path>.+)\.msky130_fd_pr__[a-z0-9_]+$")
KIT_RES_TOTAL = re.compile(r"^onoise_r\.(?P<path>.+)\.(rbody|rhead)$")
TOP_RES_TOTAL = re.compile(r"^onoise_(?P<path>[a-z0-9_]+)$")
RES_PART = re.compile(r"_(thermal|1overf)$")

# block instance names inside the channel, and the name each share is printed under
BLOCKS = {"xbolo": "bolo", "xgain": "gain", "xfolp": "folp", "xfoln": "foln", "xbias": "bias"}
CHANNEL = "xchan"
OUTSIDE = "bench"

# the gain stage's common-mode servo, printed apart from the rest of the gain stage
SERVO_PATH = ("xgain", "xgbias")
SERVO = {"xmjn", "xmjp", "xrjn", "xrjp", "xmaa", "xmab", "xmam", "xmao", "xmat", "xrat",
         "xrcn", "xrcp", "xmrs", "xrrs"}


def read_print(path):
    """Read an ngspice `print all` file of a one-point analysis into {name: value}.

    Names hold dots, so each line is split at its '='.
    """
    path = existing_file(path)
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, sep, value = line.partition("=")
        if not sep:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {value.strip()!r} is not a number") from None
    return values


def contributions(values):
    """Each device's total output noise in V/rtHz, keyed by its instance path."""
    devices = {}
    for name, value in values.items():
        match = MOS_TOTAL.match(name)
        if match:
            devices[match["path"]] = devices.get(match["path"], 0.0) + value * value
            continue
        match = KIT_RES_TOTAL.match(name)
        if match:
            devices[match["path"]] = devices.get(match["path"], 0.0) + value * value
            continue
        if name.startswith("onoise.") or name.startswith("onoise_r."):
            continue  # a part of a device already counted
        match = TOP_RES_TOTAL.match(name)
        if match and name != "onoise_spectrum" and not RES_PART.search(name):
            devices[match["path"]] = devices.get(match["path"], 0.0) + value * value
    if not devices:
        raise MeasureError("no device contributions in the noise print")
    return {path: math.sqrt(power) for path, power in devices.items()}


def block_of(path):
    """The block a device path belongs to: a block name of BLOCKS, "servo", or OUTSIDE."""
    parts = path.split(".")
    if len(parts) >= 4 and parts[0] == CHANNEL and tuple(parts[1:3]) == SERVO_PATH and parts[3] in SERVO:
        return "servo"
    if len(parts) >= 2 and parts[0] == CHANNEL and parts[1] in BLOCKS:
        return BLOCKS[parts[1]]
    return OUTSIDE


def shares(values, tolerance=0.02):
    """Per-block output noise in V/rtHz; checks that the devices add up to onoise_spectrum."""
    if "onoise_spectrum" not in values:
        raise MeasureError("the noise print has no onoise_spectrum")
    devices = contributions(values)
    power = {}
    for path, value in devices.items():
        block = block_of(path)
        power[block] = power.get(block, 0.0) + value * value
    total = values["onoise_spectrum"]
    summed = math.sqrt(sum(power.values()))
    if total <= 0 or abs(summed / total - 1) > tolerance:
        raise MeasureError(
            f"devices add up to {summed:.4g} V/rtHz, onoise_spectrum is {total:.4g}")
    return {block: math.sqrt(p) for block, p in power.items()}, devices


def read_gains(log_path, names):
    """Read gains printed as 'name = number' in the deck's log."""
    found = read_log(log_path, names)
    for name, value in found.items():
        if not value > 0:
            raise MeasureError(f"{log_path}: {name} = {value} is not a positive gain")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rebar_measure.noise_share",
        description="Print each block's input-referred noise from the noise bench's files.")
    parser.add_argument("--top", type=int, default=5,
                        help="devices listed per frequency, largest first (default 5)")
    options = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise_share: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        gains = read_gains(folder / "run.log", ["gain_1k", "gain_100k"])
        for label in ("1k", "100k"):
            blocks, devices = shares(read_print(folder / f"noise_{label}.txt"))
            gain = gains[f"gain_{label}"]
            order = ["bolo"] + sorted(b for b in blocks if b != "bolo")
            for block in order:
                share = 1e9 * blocks.get(block, 0.0) / gain
                print(f"share_{block}_{label} = {share:.4g}")
            rest = math.sqrt(sum(v * v for b, v in blocks.items() if b != "bolo"))
            print(f"share_rest_{label} = {1e9 * rest / gain:.4g}")
            top = sorted(devices.items(), key=lambda item: -item[1])[:options.top]
            for path, value in top:
                print(f"# {label}: {path} {1e9 * value / gain:.3g} nV/rtHz")
    except MeasureError as error:
        print(f"noise_share: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
