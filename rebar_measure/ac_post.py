"""Post script of the ac bench: python -m rebar_measure.ac_post"""

import argparse
import sys

from .gain import bandwidth_3db, signed_gain_db
from .post import run
from .raw import read_traces

RAW_NAME = "ac.raw"
TRACES = ["v(outp)", "v(outn)", "v(bolo_act)", "v(bolo_blind)", "v(sa)", "v(sb)"]


def measure(folder, at=1e3):
    frequency, trace = read_traces(folder / RAW_NAME, TRACES)
    output = trace["v(outp)"] - trace["v(outn)"]
    pins = trace["v(bolo_act)"] - trace["v(bolo_blind)"]
    sources = trace["v(sa)"] - trace["v(sb)"]
    return {
        "gain_db": signed_gain_db(frequency, output, pins, at=at),
        "f3db_mhz": bandwidth_3db(frequency, output, sources) / 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m rebar_measure.ac_post",
        description=f"Print the pin-to-pin gain and the -3 dB frequency from $SIGNOFF_DIR/{RAW_NAME}.")
    parser.add_argument("--at", type=float, default=1e3,
                        help="frequency of the gain in Hz (default 1e3)")
    options = parser.parse_args(argv)
    return run("ac_post", lambda folder: measure(folder, options.at))


if __name__ == "__main__":
    sys.exit(main())
