import numpy as np
import pytest

from pameas import MeasurementError, dbm_to_watts, dc_power, gain_db, pae_pct, watts_to_dbm


def test_dbm_round_trip():
    assert watts_to_dbm(1e-3) == pytest.approx(0.0)
    assert watts_to_dbm(0.1) == pytest.approx(20.0)
    assert dbm_to_watts(-30.0) == pytest.approx(1e-6)
    with pytest.raises(MeasurementError):
        watts_to_dbm(0.0)


def test_gain():
    assert gain_db(13.0, -1.0) == pytest.approx(14.0)
    np.testing.assert_allclose(gain_db([10.0, 12.0], [-4.0, -1.0]), [14.0, 13.0])


def test_pae_from_two_supplies():
    # 100 mW out, 10 mW in, 0.36 W from the supplies
    supplies = [(1.5, 0.2), (1.2, 0.05)]
    assert dc_power(supplies) == pytest.approx(0.36)
    assert pae_pct(20.0, 10.0, supplies) == pytest.approx(25.0)
    assert pae_pct(20.0, 10.0, supplies[::-1]) == pytest.approx(25.0)
    assert pae_pct(20.0, 10.0, supplies[:1]) == pytest.approx(30.0)


def test_pae_per_level():
    pout = np.array([0.0, 10.0, 20.0])
    pin = pout - 10.0
    supplies = [(np.full(3, 1.5), np.array([0.01, 0.02, 0.2])), (1.2, 0.05)]
    dc = 1.5 * np.array([0.01, 0.02, 0.2]) + 0.06
    expected = 100 * (dbm_to_watts(pout) - dbm_to_watts(pin)) / dc
    np.testing.assert_allclose(pae_pct(pout, pin, supplies), expected)


def test_supply_sign():
    with pytest.raises(MeasurementError, match="absorbs power"):
        dc_power([(1.5, -0.013), (1.2, 0.001)])
    with pytest.raises(MeasurementError, match="no DC power"):
        dc_power([(1.5, 0.0)])
    with pytest.raises(MeasurementError, match="no supply"):
        dc_power([])
