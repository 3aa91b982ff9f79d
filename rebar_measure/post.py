"""Common frame of the bench post scripts."""

import math
import os
import sys
from pathlib import Path

from .errors import MeasureError, RawFileError


def run(name, measure):
    """Call measure on $SIGNOFF_DIR and print the figures it returns.

    Returns the exit status. A figure is printed only when every figure
    was taken, so a failed run never leaves a partial result behind.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        figures = measure(Path(folder))
    except (RawFileError, MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    unfinished = [figure for figure, value in figures.items() if not math.isfinite(value)]
    if unfinished:
        print(f"{name}: {', '.join(unfinished)} is not a finite number", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
