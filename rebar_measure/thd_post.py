"""Post script of the THD bench: python -m rebar_measure.thd_post"""

import argparse
import sys

from .distortion import harmonic_distortion
from .errors import MeasureError
from .post import run
from .raw import read_traces

RAW_NAME = "thd.raw"
PLUS = "v(outp)"
MINUS = "v(outn)"

# THD is specified at this output, so a record sized elsewhere gives no figure
TARGET_VPP = 0.4
TOLERANCE = 0.005


def measure(folder, fundamental=10e3, periods=4):
    time, traces = read_traces(folder / RAW_NAME, [PLUS, MINUS])
    result = harmonic_distortion(time, traces[PLUS] - traces[MINUS], fundamental, periods=periods)
    if abs(result.fundamental_vpp / TARGET_VPP - 1) > TOLERANCE:
        raise MeasureError(
            f"out_vpp = {result.fundamental_vpp:.6g} V, not {1e3 * TARGET_VPP:g} mVpp "
            f"within {100 * TOLERANCE:g} %")
    return {
        "thd_db": result.thd_db,
        "hd2_db": result.hd2_db,
        "hd3_db": result.hd3_db,
        "out_vpp": result.fundamental_vpp,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m rebar_measure.thd_post",
        description=f"Print THD of {PLUS} - {MINUS} from $SIGNOFF_DIR/{RAW_NAME}.")
    parser.add_argument("--fundamental", type=float, default=10e3,
                        help="sine frequency in Hz (default 10e3)")
    parser.add_argument("--periods", type=int, default=4,
                        help="whole periods analysed at the end of the record (default 4)")
    options = parser.parse_args(argv)
    return run("thd_post", lambda folder: measure(folder, options.fundamental, options.periods))


if __name__ == "__main__":
    sys.exit(main())
