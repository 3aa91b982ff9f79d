"""Gain and bandwidth from AC data."""

import math

import numpy as np

from .errors import MeasureError


def _transfer(frequency, vout, vin):
    frequency = np.real(np.asarray(frequency)).astype(float)
    if frequency.ndim != 1 or len(frequency) < 2:
        raise MeasureError("need at least two frequency points")
    ratio = np.asarray(vout, dtype=complex) / np.asarray(vin, dtype=complex)
    if ratio.shape != frequency.shape:
        ratio = np.broadcast_to(ratio, frequency.shape)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rising")
    return frequency, ratio


def signed_gain_db(frequency, vout, vin=1.0, at=1e3):
    """Gain in dB at frequency `at`, negative when the output is inverted.

    The sign is that of the real part of vout/vin, so it only makes sense
    well below the first pole. Between sweep points the complex ratio is
    interpolated against log frequency.
    """
    frequency, ratio = _transfer(frequency, vout, vin)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(
            f"{at:.6g} Hz is outside the sweep ({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")

    position = np.log10(frequency)
    where = math.log10(at)
    value = complex(np.interp(where, position, ratio.real),
                    np.interp(where, position, ratio.imag))
    if value == 0:
        raise MeasureError(f"no output at {at:.6g} Hz")
    sign = 1.0 if value.real >= 0 else -1.0
    return sign * 20.0 * math.log10(abs(value))


def bandwidth_3db(frequency, vout, vin=1.0):
    """Frequency where |vout/vin| first falls 3 dB below its value at the
    lowest swept frequency, interpolated in dB against log frequency."""
    frequency, ratio = _transfer(frequency, vout, vin)
    magnitude = np.abs(ratio)
    if magnitude[0] == 0:
        raise MeasureError("no output at the lowest frequency")

    level = 20.0 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    target = -10.0 * math.log10(2.0)
    below = np.nonzero(level < target)[0]
    if len(below) == 0:
        raise MeasureError(
            f"response never falls 3 dB within the sweep (lowest {level.min():.2f} dB "
            f"up to {frequency[-1]:.6g} Hz)")

    upper = below[0]
    lower = upper - 1
    fraction = (target - level[lower]) / (level[upper] - level[lower])
    position = np.log10(frequency)
    return float(10.0 ** (position[lower] + fraction * (position[upper] - position[lower])))
