"""Exceptions raised by rebar_measure."""

from pathlib import Path


class RawFileError(Exception):
    """A raw file could not be read."""


class RawMissingError(RawFileError):
    """The raw file does not exist."""


class RawTruncatedError(RawFileError):
    """The raw file holds less data than its header promises."""


class RawGarbledError(RawFileError):
    """The file is not an ngspice raw file, or its contents do not parse."""


class TraceMissingError(RawFileError):
    """The raw file has no trace of the requested name."""


class MeasureError(ValueError):
    """A figure cannot be taken from the data given."""


def existing_file(path, error=MeasureError):
    """path as a Path, or error when no such file is there."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    return path
