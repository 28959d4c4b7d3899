import numpy as np

from .errors import MeasurementError


def parallel_resistance(impedance):
    """Resistance of the parallel equivalent of each impedance, 1 / Re(1 / Z)."""
    impedance = np.atleast_1d(np.asarray(impedance, dtype=complex))
    if impedance.size == 0:
        raise MeasurementError("no impedance to read")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise MeasurementError("impedance must be finite and non-zero")
    conductance = (1 / impedance).real
    if np.any(conductance <= 0):
        raise MeasurementError("the port is not passive: its conductance is zero or negative")
    return 1 / conductance
