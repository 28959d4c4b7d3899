import numpy as np
import pytest

from pameas import MeasurementError, adjacent_channel, band_power, evm, ofdm_demodulate, ofdm_signal, spectrum

RATE = 80e6
SAMPLES = 5120


def tone(frequency, amplitude, degrees=0.0):
    time = np.arange(SAMPLES) / RATE
    return amplitude * np.exp(1j * (2 * np.pi * frequency * time + np.radians(degrees)))


@pytest.mark.parametrize("frequency", [2.5e6, -3.1e6, 6.95e6])
def test_tone_power(frequency):
    frequency_axis, density = spectrum(tone(frequency, 0.5, 30), RATE)
    assert band_power(frequency_axis, density, -9e6, 9e6) == pytest.approx(0.25, rel=0.01)
    assert band_power(frequency_axis, density, -40e6, 39.8e6) == pytest.approx(0.25, rel=0.01)
    assert band_power(frequency_axis, density, 11e6, 30e6) < 1e-8


@pytest.mark.parametrize("lower, upper", [(0.1, 0.05), (0.05, 0.1)])
def test_adjacent_tones(lower, upper):
    signal = tone(2.5e6, 1.0) + tone(-20e6, lower, 40) + tone(25.3e6, upper, -75)
    result = adjacent_channel(*spectrum(signal, RATE))
    assert result["lower_dbc"] == pytest.approx(20 * np.log10(lower), abs=0.1)
    assert result["upper_dbc"] == pytest.approx(20 * np.log10(upper), abs=0.1)
    assert result["worst_dbc"] == pytest.approx(-20.0, abs=0.1)


def test_tone_outside_both_bands():
    result = adjacent_channel(*spectrum(tone(1e6, 1.0) + tone(35e6, 0.5), RATE))
    assert result["worst_dbc"] < -80


def test_known_error_vector():
    reference = ofdm_signal(4, 3)[1]
    generator = np.random.default_rng(11)
    error = generator.normal(size=reference.shape) + 1j * generator.normal(size=reference.shape)
    error -= np.vdot(reference, error) / np.vdot(reference, reference) * reference
    error *= 0.1 * np.linalg.norm(reference) / np.linalg.norm(error)
    assert evm(reference, reference + error) == pytest.approx(0.1, rel=1e-6)
    assert evm(reference, (0.3 - 0.8j) * (reference + error)) == pytest.approx(0.1, rel=1e-6)
    assert evm(reference, 2.0 * reference) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("transition", [0, 16])
def test_signal_round_trip(transition):
    signal, data = ofdm_signal(6, 5, transition=transition)
    assert signal.size == 6 * 320
    assert data.shape == (6, 52)
    assert np.mean(np.abs(data) ** 2) == pytest.approx(1.0, rel=0.1)
    np.testing.assert_allclose(ofdm_demodulate(signal, 6), data, atol=1e-12)
    assert np.mean(np.abs(signal) ** 2) == pytest.approx(1.0, rel=0.15)


def test_signal_occupies_its_channel():
    signal, _ = ofdm_signal(16, 1)
    frequency, density = spectrum(signal, RATE)
    assert band_power(frequency, density, -9e6, 9e6) / band_power(frequency, density, -40e6, 39.8e6) > 0.998
    assert adjacent_channel(frequency, density)["worst_dbc"] < -40


def test_fixed_seed():
    first = ofdm_signal(2, 9)[0]
    np.testing.assert_array_equal(first, ofdm_signal(2, 9)[0])
    assert not np.allclose(first, ofdm_signal(2, 10)[0])


def test_garbled_inputs_fail():
    good = tone(1e6, 1.0)
    with pytest.raises(MeasurementError, match="NaN"):
        spectrum(np.where(np.arange(SAMPLES) == 99, np.nan, good), RATE)
    with pytest.raises(MeasurementError, match="segment"):
        spectrum(good[:100], RATE)
    with pytest.raises(MeasurementError, match="non-empty"):
        spectrum([], RATE)
    with pytest.raises(MeasurementError, match="rate"):
        spectrum(good, 0)
    frequency, density = spectrum(good, RATE)
    with pytest.raises(MeasurementError, match="runs past"):
        band_power(frequency, density, 11e6, 50e6)
    with pytest.raises(MeasurementError, match="same length"):
        band_power(frequency[1:], density, -1e6, 1e6)
    with pytest.raises(MeasurementError, match="empty"):
        band_power(frequency, density, 1e6, -1e6)
    with pytest.raises(MeasurementError, match="negative"):
        band_power(frequency, -density, -1e6, 1e6)
    with pytest.raises(MeasurementError, match="no power"):
        adjacent_channel(*spectrum(tone(20e6, 1.0), RATE))

    reference = ofdm_signal(2, 1)[1]
    with pytest.raises(MeasurementError, match="received points"):
        evm(reference, reference[:1])
    with pytest.raises(MeasurementError, match="all zero"):
        evm(np.zeros(8), np.ones(8))
    with pytest.raises(MeasurementError, match="NaN"):
        evm(reference, np.full(reference.shape, np.nan))
    with pytest.raises(MeasurementError, match="nothing"):
        evm(reference, np.zeros(reference.shape))
    with pytest.raises(MeasurementError, match="do not make"):
        ofdm_demodulate(ofdm_signal(2, 1)[0][:-1], 2)
