"""Post-processing for the REBAR benches."""

from .distortion import Distortion, harmonic_distortion
from .errors import (
    MeasureError,
    RawFileError,
    RawGarbledError,
    RawMissingError,
    RawTruncatedError,
    TraceMissingError,
)
from .gain import bandwidth_3db, signed_gain_db
from .raw import read_traces
from .step import NOMINAL_GAIN_DB, settled_step, step_error_pct, window_mean

__all__ = [
    "Distortion",
    "MeasureError",
    "NOMINAL_GAIN_DB",
    "RawFileError",
    "RawGarbledError",
    "RawMissingError",
    "RawTruncatedError",
    "TraceMissingError",
    "bandwidth_3db",
    "harmonic_distortion",
    "read_traces",
    "settled_step",
    "signed_gain_db",
    "step_error_pct",
    "window_mean",
]
