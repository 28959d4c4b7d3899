import numpy as np

from .errors import MeasurementError
from .tones import tone_phasor


def port_power_w(time, voltage, current, window, frequency):
    """Power at `frequency` that a current entering a node at `voltage` carries in, Re(V I*) / 2."""
    volts = tone_phasor(time, voltage, window, frequency)
    amps = tone_phasor(time, current, window, frequency)
    return float(np.real(volts * np.conj(amps)) / 2)


def resistor_loss_w(time, across, resistance, window, frequency):
    """Power at `frequency` lost in a resistance with the voltage `across` it."""
    if not resistance > 0:
        raise MeasurementError(f"resistance must be positive, not {resistance}")
    return float(abs(tone_phasor(time, across, window, frequency)) ** 2 / (2 * resistance))
