import numpy as np
import pytest

from pameas import MeasurementError, imd3_dbc, two_tone

F1 = 2.43e9
F2 = 2.45e9


def test_worse_product_over_weaker_tone():
    assert imd3_dbc(0.0, -1.0, -30.0, -35.0) == pytest.approx(-29.0)
    assert imd3_dbc(-1.0, 0.0, -35.0, -30.0) == pytest.approx(-29.0)
    assert imd3_dbc(0.0, -1.0, -35.0, -30.0) == pytest.approx(-29.0)
    assert imd3_dbc(-1.0, 0.0, -30.0, -35.0) == pytest.approx(-29.0)


@pytest.fixture
def two_tone_time(uneven_time):
    return uneven_time(110e-9, 1 / (100 * F2))


def tone(time, frequency, amplitude, degrees=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + np.radians(degrees))


@pytest.mark.parametrize("low, high", [(0.01, 0.02), (0.02, 0.01)])
def test_known_products(two_tone_time, low, high):
    time = two_tone_time
    signal = (tone(time, F1, 1.0, 10) + tone(time, F2, 0.8, -70)
              + tone(time, 2 * F1 - F2, low, 45) + tone(time, 2 * F2 - F1, high, 160))
    result = two_tone(time, signal, F1, F2, 50.0)

    assert result["tone_low_dbm"] == pytest.approx(10.0, abs=0.05)
    assert result["tone_high_dbm"] == pytest.approx(10.0 + 20 * np.log10(0.8), abs=0.05)
    assert result["product_low_dbm"] == pytest.approx(10.0 + 20 * np.log10(low), abs=0.05)
    assert result["product_high_dbm"] == pytest.approx(10.0 + 20 * np.log10(high), abs=0.05)
    assert result["imd3_dbc"] == pytest.approx(20 * np.log10(0.02 / 0.8), abs=0.05)


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_cubic_stage(two_tone_time, first, second):
    # y = x - k x^3 with x = A1 cos w1 t + A2 cos w2 t
    k = 0.4
    time = two_tone_time
    drive = tone(time, F1, first) + tone(time, F2, second)
    result = two_tone(time, drive - k * drive ** 3, F1, F2, 50.0)

    fundamental_low = first - k * (0.75 * first ** 3 + 1.5 * first * second ** 2)
    fundamental_high = second - k * (0.75 * second ** 3 + 1.5 * second * first ** 2)
    product_low = 0.75 * k * first ** 2 * second
    product_high = 0.75 * k * first * second ** 2
    expected = 20 * np.log10(max(product_low, product_high) / min(fundamental_low, fundamental_high))

    assert result["product_low_dbm"] == pytest.approx(10 + 20 * np.log10(product_low), abs=0.05)
    assert result["product_high_dbm"] == pytest.approx(10 + 20 * np.log10(product_high), abs=0.05)
    assert result["imd3_dbc"] == pytest.approx(expected, abs=0.05)


def test_tone_order_and_length(two_tone_time):
    time = two_tone_time
    signal = tone(time, F1, 1.0) + tone(time, F2, 1.0)
    with pytest.raises(MeasurementError, match="f1 < f2"):
        two_tone(time, signal, F2, F1, 50.0)
    with pytest.raises(MeasurementError, match="do not fit"):
        two_tone(time, signal, F1, F2, 50.0, cycles=2)
