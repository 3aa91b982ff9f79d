"""Post script of the step bench: python -m rebar_measure.step_post"""

import argparse
import sys

from .post import run
from .raw import read_traces
from .step import settled_step, step_error_pct

RAW_NAME = "step.raw"
TRACES = ["v(outp)", "v(outn)", "v(bolo_act)", "v(bolo_blind)"]

# windows of the step deck, in seconds, around the edge at 20 us
BEFORE = (14e-6, 19e-6)
AFTER = (50e-6, 59e-6)


def measure(folder):
    time, trace = read_traces(folder / RAW_NAME, TRACES)
    pins = trace["v(bolo_act)"] - trace["v(bolo_blind)"]
    output = trace["v(outp)"] - trace["v(outn)"]
    input_step = settled_step(time, pins, BEFORE, AFTER)
    output_step = settled_step(time, output, BEFORE, AFTER)
    return {"step_err_pct": step_error_pct(output_step, input_step)}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m rebar_measure.step_post",
        description=f"Print the step error from $SIGNOFF_DIR/{RAW_NAME}.")
    parser.parse_args(argv)
    return run("step_post", measure)


if __name__ == "__main__":
    sys.exit(main())
