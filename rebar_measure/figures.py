"""Figures that the benches print into their logs as 'name = value' lines."""

import math
import re

from .errors import MeasureError, existing_file

FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_][A-Za-z0-9_]*)\s*=\s*(?P<value>\S+)\s*$")


def parse_figures(text, names, source="the log", *, fold_case=False, once=False, finite=True):
    """{name: number} from the 'name = value' lines of text.

    Every name in names must be printed, and names=None takes every figure that is. A name
    printed again keeps its last value, or fails with once. Each value printed for a figure
    taken must be a number, and a finite one unless finite is false. fold_case reads a name
    printed in upper case as the lower-case one.
    """
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name = match["name"].lower() if fold_case else match["name"]
        if names is None or name in names:
            printed.setdefault(name, []).append(match["value"])

    wanted = list(printed) if names is None else list(names)
    missing = [name for name in wanted if name not in printed]
    if missing:
        raise MeasureError(f"{source}: no {' or '.join(repr(f'{name} = ') for name in missing)} lines")

    figures = {}
    for name in wanted:
        values = printed[name]
        if once and len(values) > 1:
            raise MeasureError(f"{source}: {len(values)} '{name} = ' lines")
        for value in values:
            try:
                number = float(value)
            except ValueError:
                raise MeasureError(f"{source}: {name} = {value!r} is not a number") from None
            if finite and not math.isfinite(number):
                raise MeasureError(f"{source}: {name} = {value} is not finite")
            figures[name] = number
    return figures


def read_log(path, names, **options):
    """parse_figures on a log file, which must be there."""
    path = existing_file(path)
    return parse_figures(path.read_text(errors="replace"), names, path, **options)
