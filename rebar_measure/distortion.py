"""Harmonic distortion of a periodic transient record."""

import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasureError

# Points per period the record must hold inside the analysis window. The
# spline error then stays below -120 dBc, far under any THD we report.
MIN_POINTS_PER_PERIOD = 50

# Spline knots taken beyond each end of the window, so that the natural end
# condition has died out by the time the window starts.
SPLINE_MARGIN = 20


@dataclass(frozen=True)
class Distortion:
    thd_db: float
    hd2_db: float
    hd3_db: float
    fundamental_vpp: float
    third: float


def _natural_spline(x, y, query):
    """Evaluate the natural cubic spline through (x, y) at query."""
    count = len(x)
    step = np.diff(x)
    slope = np.diff(y) / step

    # tridiagonal system for the second derivatives, Thomas algorithm
    curvature = np.zeros(count)
    if count > 2:
        lower = step[:-1]
        diagonal = 2.0 * (step[:-1] + step[1:])
        upper = step[1:]
        right = 6.0 * np.diff(slope)
        for index in range(1, count - 2):
            factor = lower[index] / diagonal[index - 1]
            diagonal[index] -= factor * upper[index - 1]
            right[index] -= factor * right[index - 1]
        inner = np.zeros(count - 2)
        inner[-1] = right[-1] / diagonal[-1]
        for index in range(count - 4, -1, -1):
            inner[index] = (right[index] - upper[index] * inner[index + 1]) / diagonal[index]
        curvature[1:-1] = inner

    # cubic on each interval
    segment = np.clip(np.searchsorted(x, query, side="right") - 1, 0, count - 2)
    width = step[segment]
    left = x[segment + 1] - query
    right_part = query - x[segment]
    return (curvature[segment] * left**3 / (6.0 * width)
            + curvature[segment + 1] * right_part**3 / (6.0 * width)
            + (y[segment] / width - curvature[segment] * width / 6.0) * left
            + (y[segment + 1] / width - curvature[segment + 1] * width / 6.0) * right_part)


def _to_db(ratio):
    return -math.inf if ratio == 0.0 else 20.0 * math.log10(ratio)


def harmonic_distortion(time, signal, fundamental, periods=4, harmonics=10,
                        samples_per_period=256):
    """THD, HD2 and HD3 in dB below the fundamental, and its peak-to-peak size.

    third is the third harmonic over the fundamental, signed as the cubic term that makes it.

    The last `periods` whole periods of the record are resampled onto a
    uniform grid and transformed, so every harmonic falls on its own bin.
    THD sums harmonics 2 to `harmonics`.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and signal must be 1-D arrays of equal length")
    if fundamental <= 0 or periods < 1 or harmonics < 2:
        raise MeasureError("fundamental, periods and harmonics must be positive (harmonics >= 2)")
    if 2 * harmonics >= samples_per_period:
        raise MeasureError(f"{samples_per_period} samples a period cannot resolve harmonic {harmonics}")

    # ngspice can repeat a time point at a breakpoint, which the spline cannot take
    if np.any(np.diff(time) < 0):
        raise MeasureError("time axis runs backwards")
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    signal = signal[keep]

    # window of whole periods at the end
    period = 1.0 / fundamental
    stop = time[-1]
    start = stop - periods * period
    if start < time[0]:
        raise MeasureError(
            f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods "
            f"of {fundamental:.6g} Hz")

    inside = (time >= start) & (time <= stop)
    largest_step = np.max(np.diff(time[inside])) if np.count_nonzero(inside) > 1 else stop - start
    if largest_step > period / MIN_POINTS_PER_PERIOD:
        raise MeasureError(
            f"time step up to {largest_step:.3g} s is too coarse, keep it under "
            f"{period / MIN_POINTS_PER_PERIOD:.3g} s (tran maximum step)")

    first = max(np.searchsorted(time, start) - SPLINE_MARGIN, 0)
    last = min(np.searchsorted(time, stop, side="right") + SPLINE_MARGIN, len(time))
    count = periods * samples_per_period
    grid = start + np.arange(count) * (periods * period / count)
    uniform = _natural_spline(time[first:last], signal[first:last], grid)

    # harmonic k sits in bin k * periods
    spectrum = np.fft.rfft(uniform)
    amplitude = 2.0 * np.abs(spectrum) / count
    tones = np.array([amplitude[k * periods] for k in range(1, harmonics + 1)])
    if tones[0] == 0.0:
        raise MeasureError("no signal at the fundamental")

    # A cubic a3 x^3 puts its third harmonic at three times the fundamental's phase, with
    # the sign of a3, so the third's phase against that gives the term's sign.
    lag = np.angle(spectrum[3 * periods]) - 3 * np.angle(spectrum[periods])
    third = math.copysign(tones[2] / tones[0], math.cos(lag))

    residue = math.sqrt(float(np.sum(tones[1:] ** 2)))
    return Distortion(
        thd_db=_to_db(residue / tones[0]),
        hd2_db=_to_db(tones[1] / tones[0]),
        hd3_db=_to_db(tones[2] / tones[0]),
        fundamental_vpp=2.0 * float(tones[0]),
        third=third,
    )
