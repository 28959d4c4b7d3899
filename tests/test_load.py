import numpy as np
import pytest

from pameas import MeasurementError, parallel_resistance

OMEGA = 2 * np.pi * 2.44e9


def test_parallel_rc_gives_its_resistor():
    impedance = 55.0 / (1 + 1j * OMEGA * 55.0 * 1.8e-12)
    assert parallel_resistance(impedance)[0] == pytest.approx(55.0, rel=1e-12)


def test_inductive_side_gives_its_resistor():
    admittance = 1 / 47.0 + 1 / (1j * OMEGA * 2e-9)
    assert parallel_resistance(1 / admittance)[0] == pytest.approx(47.0, rel=1e-12)


def test_series_pair_converts():
    # 50 ohm in series with 50 ohm of reactance is 100 ohm in parallel, either sign
    assert parallel_resistance([50 + 50j, 50 - 50j]) == pytest.approx([100.0, 100.0])


def test_each_point_keeps_its_order():
    values = parallel_resistance([60.0, 45.0 + 0j, 52.0])
    assert values == pytest.approx([60.0, 45.0, 52.0])
    assert np.argmax(values) == 0 and np.argmin(values) == 1


@pytest.mark.parametrize("impedance, message", [
    ([], "no impedance"), ([np.nan], "finite"), ([np.inf + 1j], "finite"), ([0.0], "non-zero"),
    ([-50 + 10j], "not passive"), ([40j], "not passive")])
def test_bad_impedance(impedance, message):
    with pytest.raises(MeasurementError, match=message):
        parallel_resistance(impedance)
