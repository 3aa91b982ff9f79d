"""Reading ngspice raw files through spicelib."""

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .errors import (
    RawGarbledError,
    RawMissingError,
    RawTruncatedError,
    TraceMissingError,
)

_DATA_MARK = re.compile(rb"^(Binary|Values):\r?\n", re.MULTILINE)
_NEXT_TITLE = re.compile(rb"\nTitle:")


def _header_field(header, key, path):
    for line in header.splitlines():
        name, _, value = line.partition(":")
        if name.strip().lower() == key.lower():
            return value.strip()
    raise RawGarbledError(f"{path}: header has no '{key}' line")


def _header_count(header, key, path):
    text = _header_field(header, key, path)
    try:
        count = int(text)
    except ValueError:
        raise RawGarbledError(f"{path}: '{key}' is not a number ({text!r})") from None
    if count <= 0:
        raise RawGarbledError(f"{path}: '{key}' is {count}")
    return count


def _check_layout(path, data):
    """Check that every plot holds as much data as its header promises.

    spicelib 1.6.4 stops quietly on a header cut short, drops trailing bytes,
    and reads an ASCII file whose last number is cut (1.23e-04 read as 1.23),
    so we check the layout ourselves before handing the file over.
    """
    if not data.strip():
        raise RawTruncatedError(f"{path}: file is empty")

    position = 0
    plots = 0
    while position < len(data) and data[position:].strip():
        if not data.startswith(b"Title:", position):
            where = f"at byte {position}" if plots else "at its start"
            raise RawGarbledError(f"{path}: no raw file header {where}")

        mark = _DATA_MARK.search(data, position)
        if mark is None:
            raise RawTruncatedError(f"{path}: header ends before the data section")
        header = data[position:mark.start()].decode("ascii", errors="replace")
        variables = _header_count(header, "No. Variables", path)
        points = _header_count(header, "No. Points", path)
        flags = _header_field(header, "Flags", path).lower()
        start = mark.end()

        if mark.group(1) == b"Binary":
            width = 16 if "complex" in flags else 8
            record = variables * width
            available = len(data) - start
            if available < points * record:
                raise RawTruncatedError(
                    f"{path}: header promises {points} points, "
                    f"binary data holds {available / record:.1f}")
            position = start + points * record
        else:
            following = _NEXT_TITLE.search(data, start)
            stop = following.start() + 1 if following else len(data)
            block = data[start:stop]
            lines = [line for line in block.split(b"\n") if line.strip()]
            found = sum(1 for line in lines if not line.startswith(b"\t"))
            if found < points:
                raise RawTruncatedError(
                    f"{path}: header promises {points} points, ASCII data holds {found}")
            if found > points:
                raise RawGarbledError(
                    f"{path}: header promises {points} points, ASCII data holds {found}")
            if not block.endswith(b"\n"):
                raise RawTruncatedError(f"{path}: last line of the ASCII data is cut")
            position = stop
        plots += 1


def _open(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawMissingError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise RawMissingError(f"{path}: is a folder, not a raw file") from None

    _check_layout(path, data)

    try:
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
    except Exception as error:
        text = str(error)
        if "Not enough data" in text or "too early" in text:
            raise RawTruncatedError(f"{path}: {text}") from error
        raise RawGarbledError(f"{path}: {text}") from error

    if not raw.plots:
        raise RawGarbledError(f"{path}: no plot found")
    return path, raw


def _plot_axis(path, plot):
    if not plot.has_axis:
        raise RawGarbledError(f"{path}: plot '{plot.get_plot_name()}' has no axis")
    axis = np.real(np.asarray(plot.get_axis(), dtype=complex)).astype(float)
    if len(axis) != plot.nPoints:
        raise RawTruncatedError(
            f"{path}: header promises {plot.nPoints} points, axis holds {len(axis)}")
    return axis


def read_traces(path, names):
    """Return the axis and a dict of traces, all as numpy arrays.

    The axis is time for a transient and frequency for an AC plot. Trace
    names are matched without regard to case, as ngspice writes them
    (v(outp), i(vdd)). Every trace must come from the same plot.
    """
    path, raw = _open(path)
    names = list(names)
    for plot in raw.plots:
        available = {name.lower(): name for name in plot.get_trace_names()}
        if all(name.lower() in available for name in names):
            axis = _plot_axis(path, plot)
            traces = {}
            for name in names:
                values = np.asarray(plot.get_wave(available[name.lower()]))
                if len(values) != len(axis):
                    raise RawTruncatedError(
                        f"{path}: trace {name} holds {len(values)} points, "
                        f"axis holds {len(axis)}")
                traces[name] = values
            return axis, traces

    listed = ", ".join(raw.get_trace_names())
    wanted = ", ".join(names)
    raise TraceMissingError(f"{path}: no plot holds {wanted} (traces: {listed})")
