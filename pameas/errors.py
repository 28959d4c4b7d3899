class MeasurementError(ValueError):
    """A measurement found nothing to report, or its input cannot give an answer."""


class WrdataError(MeasurementError):
    """A wrdata file is empty, garbled or lacks a vector."""
