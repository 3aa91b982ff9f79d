"""Settled step size and step error."""

import numpy as np

from .errors import MeasureError

NOMINAL_GAIN_DB = 26.0


def window_mean(time, signal, start, stop):
    """Time-weighted mean of signal over [start, stop] (steps may vary)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not stop > start:
        raise MeasureError(f"empty window {start:.6g} to {stop:.6g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s is outside the record "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return float(area / (stop - start))


def settled_step(time, signal, before, after):
    """Mean over the `after` window less the mean over the `before` window.

    Each window is a (start, stop) pair in seconds. The sign is kept.
    """
    return window_mean(time, signal, *after) - window_mean(time, signal, *before)


def step_error_pct(output_step, input_step, gain_db=NOMINAL_GAIN_DB):
    """100 * |output_step / (10^(gain_db/20) * input_step) - 1|.

    An inverted output reads near 200 %.
    """
    if input_step == 0:
        raise MeasureError("input step is zero")
    expected = 10.0 ** (gain_db / 20.0) * input_step
    return 100.0 * abs(output_step / expected - 1.0)
