"""Post script of the THD bench: python3 -m rebar_measure.thd_post"""

import argparse
import os
import sys
from pathlib import Path

from .distortion import harmonic_distortion
from .errors import MeasureError, RawFileError
from .raw import read_traces

RAW_NAME = "thd.raw"
PLUS = "v(outp)"
MINUS = "v(outn)"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rebar_measure.thd_post",
        description=f"Print THD of {PLUS} - {MINUS} from $SIGNOFF_DIR/{RAW_NAME}.")
    parser.add_argument("--fundamental", type=float, default=10e3,
                        help="sine frequency in Hz (default 10e3)")
    parser.add_argument("--periods", type=int, default=4,
                        help="whole periods analysed at the end of the record (default 4)")
    options = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("thd_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        time, traces = read_traces(Path(folder) / RAW_NAME, [PLUS, MINUS])
        result = harmonic_distortion(time, traces[PLUS] - traces[MINUS],
                                     options.fundamental, periods=options.periods)
    except (RawFileError, MeasureError) as error:
        print(f"thd_post: {error}", file=sys.stderr)
        return 1

    print(f"thd_db = {result.thd_db:.6g}")
    print(f"hd2_db = {result.hd2_db:.6g}")
    print(f"hd3_db = {result.hd3_db:.6g}")
    print(f"out_vpp = {result.fundamental_vpp:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
