import numpy as np
import pytest

from pameas import MeasurementError, cycle_window, port_power_w, resistor_loss_w

F0 = 2.44e9


def waves(uneven_time):
    time = uneven_time(10 / F0, 1 / (80 * F0))
    return time, cycle_window(time, F0, 8)


def test_port_power_known(uneven_time):
    time, window = waves(uneven_time)
    phase = 2 * np.pi * F0 * time
    volts = 1.4 + 2.0 * np.cos(phase)
    amps = 0.07 + 0.5 * np.cos(phase - np.pi / 3)
    # the dc part carries no power at the fundamental
    assert port_power_w(time, volts, amps, window, F0) == pytest.approx(0.25, rel=5e-3)

    # current leaving the node carries power out
    assert port_power_w(time, volts, -amps, window, F0) == pytest.approx(-0.25, rel=5e-3)

    # in quadrature, none
    assert port_power_w(time, volts, np.sin(phase), window, F0) == pytest.approx(0.0, abs=1e-4)


def test_resistor_loss_known(uneven_time):
    time, window = waves(uneven_time)
    across = 3.0 * np.sin(2 * np.pi * F0 * time + 0.4) + 0.2 * np.sin(4 * np.pi * F0 * time)
    assert resistor_loss_w(time, across, 1.34, window, F0) == pytest.approx(9.0 / 2.68, rel=5e-3)
    assert resistor_loss_w(time, 2 * across, 1.34, window, F0) == pytest.approx(4 * 9.0 / 2.68, rel=5e-3)


def test_garbled(uneven_time):
    time, window = waves(uneven_time)
    volts = np.cos(2 * np.pi * F0 * time)
    with pytest.raises(MeasurementError, match="resistance"):
        resistor_loss_w(time, volts, 0.0, window, F0)
    with pytest.raises(MeasurementError, match="NaN"):
        port_power_w(time, np.where(time > 3 / F0, np.nan, volts), volts, window, F0)
    with pytest.raises(MeasurementError, match="points"):
        port_power_w(time, volts[:-1], volts, window, F0)
