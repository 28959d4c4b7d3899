import numpy as np
import pytest

from pameas import (MeasurementError, available_power_dbm, common_period, cycle_window,
                    read_wrdata, source_peak_for, tone_phasor, tone_power_dbm, window_mean)

F0 = 2.44e9


def degrees(phasor):
    return np.angle(phasor, deg=True)


def test_amplitude_and_phase_on_uneven_grid(uneven_time):
    # the window starts part-way through a cycle, so the phase must be referred to time zero
    time = uneven_time(25.37 / F0, 1 / (100 * F0))
    omega = 2 * np.pi * F0
    signal = (0.3 + 1.7 * np.cos(omega * time + np.radians(40))
              + 0.45 * np.cos(2 * omega * time - np.radians(120)))
    window = cycle_window(time, F0, 20)

    fundamental, harmonic = tone_phasor(time, signal, window, [F0, 2 * F0])
    assert abs(fundamental) == pytest.approx(1.7, rel=0.01)
    assert degrees(fundamental) == pytest.approx(40, abs=1)
    assert abs(harmonic) == pytest.approx(0.45, rel=0.01)
    assert degrees(harmonic) == pytest.approx(-120, abs=1)
    assert tone_phasor(time, signal, window, 0.0).real == pytest.approx(0.3, abs=1e-3)
    assert abs(tone_phasor(time, signal, window, 3 * F0)) < 1e-3


def test_sine_lags_cosine(uneven_time):
    time = uneven_time(12 / F0, 1 / (80 * F0))
    window = cycle_window(time, F0, 10, stop=11.8 / F0)
    phasor = tone_phasor(time, -0.5 * np.sin(2 * np.pi * F0 * time), window, F0)
    assert abs(phasor) == pytest.approx(0.5, rel=0.01)
    assert degrees(phasor) == pytest.approx(90, abs=1)


def test_ngspice_transient(cases):
    vectors = read_wrdata(cases / "tone_tran.txt")
    time = vectors["time"]
    window = cycle_window(time, 1e9, 3)

    # sin(0.2 1.0 1e9 0 0 30) plus sin(0 0.25 2e9) across 50 ohm
    dc, fundamental, harmonic = tone_phasor(time, vectors["v(b)"], window, [0, 1e9, 2e9])
    assert dc.real == pytest.approx(0.2, abs=1e-3)
    assert abs(fundamental) == pytest.approx(1.0, rel=0.01)
    assert degrees(fundamental) == pytest.approx(30 - 90, abs=1)
    assert abs(harmonic) == pytest.approx(0.25, rel=0.01)
    assert degrees(harmonic) == pytest.approx(-90, abs=1)
    assert window_mean(time, vectors["i(V1)"], window) == pytest.approx(-0.2 / 50, rel=1e-3)


def test_window_ends_where_asked(uneven_time):
    # a stepped drive, each level measured over the cycles just before it ends
    period = 1 / F0
    time = uneven_time(40 * period, period / 90)
    amplitude = np.where(time < 20 * period, 0.2, 0.8)
    signal = amplitude * np.cos(2 * np.pi * F0 * time)
    supply = np.where(time < 20 * period, 0.010, 0.025)

    for stop, expected, current in [(20 * period, 0.2, 0.010), (40 * period, 0.8, 0.025)]:
        window = cycle_window(time, F0, 12, stop=stop)
        assert window.stop == pytest.approx(stop)
        assert abs(tone_phasor(time, signal, window, F0)) == pytest.approx(expected, rel=0.01)
        assert window_mean(time, supply, window) == pytest.approx(current, rel=0.01)


def test_mean_of_pulsed_current(uneven_time):
    period = 1 / F0
    time = uneven_time(10 * period, period / 200)
    phase = np.mod(time * F0, 1.0)
    current = 0.004 + np.where(phase < 0.25, 0.040, 0.0)
    window = cycle_window(time, F0, 8)
    assert window_mean(time, current, window) == pytest.approx(0.004 + 0.010, rel=0.02)


def test_window_longer_than_waveform(uneven_time):
    time = uneven_time(10 / F0, 1 / (100 * F0))
    with pytest.raises(MeasurementError, match="do not fit"):
        cycle_window(time, F0, 11)
    with pytest.raises(MeasurementError, match="do not fit"):
        cycle_window(time, F0, 4, stop=3 / F0)
    with pytest.raises(MeasurementError, match="do not fit"):
        cycle_window(time, F0, 4, stop=11 / F0)


def test_off_bin_frequency(uneven_time):
    time = uneven_time(10 / F0, 1 / (100 * F0))
    window = cycle_window(time, F0, 4)
    signal = np.cos(2 * np.pi * F0 * time)
    tone_phasor(time, signal, window, 1.25 * F0)
    with pytest.raises(MeasurementError, match="off-bin"):
        tone_phasor(time, signal, window, 1.1 * F0)
    with pytest.raises(MeasurementError, match="outside"):
        tone_phasor(time, signal, window, 40 * F0)


def test_grid_density():
    time = np.linspace(0, 1e-6, 11)
    window = cycle_window(time, [2.43e9, 2.45e9], 1)
    assert window.samples == 245 * 64
    with pytest.raises(MeasurementError, match="at least 64"):
        cycle_window(time, 2.45e9, 1, points_per_cycle=32)


def test_common_period():
    assert common_period(2.44e9) == pytest.approx(1 / 2.44e9)
    assert common_period([2.43e9, 2.45e9]) == pytest.approx(100e-9)
    assert common_period([2.45e9, 2.43e9]) == pytest.approx(100e-9)
    assert common_period([1e9 / 3, 0.5e9]) == pytest.approx(6e-9)


def test_tone_power():
    assert tone_power_dbm(1.0, 50) == pytest.approx(10.0)
    assert tone_power_dbm(0.1j, 50) == pytest.approx(-10.0)
    assert tone_power_dbm(np.sqrt(2), 100) == pytest.approx(10.0)
    with pytest.raises(MeasurementError):
        tone_power_dbm(0.0, 50)


def test_available_power():
    # 2 V open-circuit peak behind 100 ohm puts 1 V peak on a matched load
    assert available_power_dbm(2.0, 100) == pytest.approx(10 * np.log10(5.0))
    assert available_power_dbm(2.0, 100) == pytest.approx(tone_power_dbm(1.0, 100))
    assert available_power_dbm(source_peak_for(-15.0)) == pytest.approx(-15.0)
