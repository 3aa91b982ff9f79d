"""Exceptions raised by rebar_measure."""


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
