import numpy as np
import pytest

from pameas import (MeasurementError, gain_expansion, p1db, pin_at_pout, pin_within, value_at_backoff,
                    value_at_pin)


def rapp(pin_dbm, gain=14.0, saturation_dbm=15.0, order=2):
    linear = 10 ** ((pin_dbm + gain) / 10)
    limited = linear / (1 + (linear / 10 ** (saturation_dbm / 10)) ** order) ** (1 / order)
    return 10 * np.log10(limited)


def test_soft_limiter():
    # gain is 1 dB down where (G Pin / Psat)^p = 10^(p/10) - 1
    pin_1db = 15.0 - 14.0 + 10 / 2 * np.log10(10 ** 0.2 - 1)
    pin = np.arange(-20.0, 6.0, 1.0)
    measured = p1db(pin, rapp(pin), reference_gain_db=14.0)
    assert measured[0] == pytest.approx(pin_1db, abs=0.05)
    assert measured[1] == pytest.approx(pin_1db + 13.0, abs=0.05)

    # the lowest level's gain is the default reference
    assert p1db(pin, rapp(pin))[0] == pytest.approx(pin_1db, abs=0.05)


def test_exact_interpolation():
    # gain 20 dB up to 0 dBm in, then falling 0.5 dB for every dB of drive
    pin = np.array([-10.0, -5.0, 0.0, 3.0, 6.0])
    gain = 20.0 - 0.5 * np.clip(pin, 0, None)
    assert p1db(pin, pin + gain) == pytest.approx((2.0, 21.0))
    assert p1db(pin, pin + gain, reference_gain_db=19.5) == pytest.approx((3.0, 21.5))


def test_first_crossing_is_taken():
    pin = np.arange(8.0)

    # early shallow crossing, deeper one later
    gain = np.array([10.0, 9.8, 9.4, 8.6, 9.5, 9.7, 7.0, 6.0])
    assert p1db(pin, pin + gain)[0] == pytest.approx(2.5)

    # a near miss first, the real crossing later
    gain = np.array([10.0, 9.8, 9.2, 9.7, 9.9, 9.5, 8.5, 7.0])
    assert p1db(pin, pin + gain)[0] == pytest.approx(5.5)

    # class AB expansion ahead of compression still refers to the lowest level
    gain = np.array([10.0, 10.4, 10.6, 10.2, 9.6, 8.8, 8.0, 7.0])
    assert p1db(pin, pin + gain)[0] == pytest.approx(4.75)


def test_no_compression():
    pin = np.linspace(-20.0, 5.0, 8)
    with pytest.raises(MeasurementError, match="never falls 1 dB"):
        p1db(pin, pin + 14.0)
    with pytest.raises(MeasurementError, match="never falls 1 dB"):
        p1db(pin, pin + 14.0 - np.linspace(0, 0.99, 8))


def test_bad_sweeps():
    pin = np.array([-10.0, -5.0, -5.0, 0.0])
    with pytest.raises(MeasurementError, match="rise strictly"):
        p1db(pin, pin + 10.0)
    with pytest.raises(MeasurementError, match="rise strictly"):
        p1db(pin[::-1] + np.arange(4), pin + 10.0)
    with pytest.raises(MeasurementError, match="values for"):
        p1db([0.0, 1.0, 2.0], [10.0, 11.0])
    with pytest.raises(MeasurementError, match="already 1 dB below"):
        p1db([0.0, 1.0], [10.0, 10.0], reference_gain_db=12.0)


def test_values_at_drive():
    pin = np.array([-9.0, -6.0, -3.0, 0.0, 3.0])
    pae = np.array([2.0, 4.0, 8.0, 14.0, 18.0])
    assert value_at_pin(pin, pae, -4.5) == pytest.approx(6.0)
    assert value_at_pin(pin, pae, 3.0) == pytest.approx(18.0)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        value_at_pin(pin, pae, 3.5)


def test_pin_at_pout():
    pin = np.array([-9.0, -6.0, -3.0, 0.0])
    pout = np.array([1.0, 4.0, 6.0, 7.0])
    assert pin_at_pout(pin, pout, 5.0) == pytest.approx(-4.5)
    assert pin_at_pout(pin, pout, 1.0) == pytest.approx(-9.0)
    with pytest.raises(MeasurementError, match="below the lowest"):
        pin_at_pout(pin, pout, 0.5)
    with pytest.raises(MeasurementError, match="never reaches"):
        pin_at_pout(pin, pout, 7.5)


def test_backoff():
    # linear gain of 20 dB up to 0 dBm, P1dB at 2 dBm in and 21 dBm out
    pin = np.array([-10.0, -5.0, 0.0, 3.0, 6.0])
    pout = pin + 20.0 - 0.5 * np.clip(pin, 0, None)
    pae = np.array([1.0, 3.0, 9.0, 15.0, 18.0])
    point, value = value_at_backoff(pin, pout, pae, backoff_db=6.0)
    assert point == pytest.approx(-5.0)
    assert value == pytest.approx(3.0)

    point, value = value_at_backoff(pin, pout, pae, backoff_db=3.0)
    assert point == pytest.approx(-2.0)
    assert value == pytest.approx(3.0 + 0.6 * 6.0)

    with pytest.raises(MeasurementError, match="below the lowest"):
        value_at_backoff(pin, pout, pae, backoff_db=12.0)


def test_gain_expansion_known_curve():
    # gain 10 dB, rising to 11.5 dB at 0 dBm in, then compressing
    pin = np.array([-20.0, -14.0, -10.0, -6.0, -2.0, 0.0, 2.0, 4.0])
    gain = np.array([10.0, 10.1, 10.4, 10.9, 11.3, 11.5, 10.6, 9.0])
    assert gain_expansion(pin, pin + gain) == pytest.approx(1.5, abs=1e-9)

    # a gain that only falls has no expansion
    assert gain_expansion(pin, pin + 10.0 - np.linspace(0, 2, pin.size)) == pytest.approx(0.0)


def test_gain_expansion_takes_the_largest():
    pin = np.arange(6.0)
    rising_late = np.array([10.0, 10.2, 10.6, 10.3, 11.4, 9.0])
    rising_early = np.array([10.0, 11.4, 10.3, 10.6, 10.2, 9.0])
    assert gain_expansion(pin, pin + rising_late) == pytest.approx(1.4)
    assert gain_expansion(pin, pin + rising_early) == pytest.approx(1.4)

    # the lowest level is the reference, never the largest or the first listed
    assert gain_expansion(pin, pin + rising_late[::-1]) == pytest.approx(2.4)


def test_gain_expansion_bad_input():
    pin = np.array([-20.0, -10.0, 0.0])
    with pytest.raises(MeasurementError, match="values for"):
        gain_expansion(pin, [0.0, 10.0])
    with pytest.raises(MeasurementError, match="NaN"):
        gain_expansion(pin, [-10.0, float("nan"), 10.0])
    with pytest.raises(MeasurementError, match="rise strictly"):
        gain_expansion(pin[::-1], [10.0, 0.0, -10.0])
    with pytest.raises(MeasurementError, match="two or more"):
        gain_expansion([-20.0], [-10.0])
    with pytest.raises(ValueError):
        gain_expansion(pin, ["a", "b", "c"])


def test_pin_within_limit():
    pin = np.array([-20.0, -10.0, -6.0, -2.0, 2.0])
    peak = np.array([0.9, 1.1, 1.4, 1.8, 2.2])
    # 1.65 V lies 0.25 of 0.4 V into the -6 to -2 dBm step
    assert pin_within(pin, peak, 1.65) == pytest.approx(-3.5)
    assert pin_within(pin, peak, 1.4) == pytest.approx(-6.0)

    # the first crossing counts, not a later dip back under the limit
    dipping = np.array([0.9, 1.7, 1.2, 1.8, 1.5])
    assert pin_within(pin, dipping, 1.65) == pytest.approx(-10.0 - 10.0 * 0.05 / 0.8)

    # never beyond: the top of the sweep
    assert pin_within(pin, peak, 3.0) == pytest.approx(2.0)


def test_pin_within_bad_input():
    pin = np.array([-20.0, -10.0, 0.0])
    with pytest.raises(MeasurementError, match="already exceeds"):
        pin_within(pin, [1.7, 1.8, 1.9], 1.65)
    with pytest.raises(MeasurementError, match="values for"):
        pin_within(pin, [1.0, 1.2], 1.65)
    with pytest.raises(MeasurementError, match="NaN"):
        pin_within(pin, [1.0, float("nan"), 1.2], 1.65)
