import numpy as np
import pytest

from pameas import MeasurementError, cycle_window, imbalance_pct, peak_swing

F0 = 2.44e9


def test_peak_swing_about_the_mean(uneven_time):
    time = uneven_time(30 / F0, 1 / (200 * F0))
    window = cycle_window(time, F0, 15)
    # the harmonic adds to the crest and takes from the trough
    signal = 1.45 + 0.93 * np.cos(2 * np.pi * F0 * time) + 0.05 * np.cos(4 * np.pi * F0 * time)
    assert peak_swing(time, signal, window) == pytest.approx(0.98, rel=1e-3)
    assert peak_swing(time, 2 * signal, window) == pytest.approx(2 * peak_swing(time, signal, window))


def test_only_the_window_counts(uneven_time):
    # a large start-up swing before the window is left out
    time = uneven_time(30 / F0, 1 / (200 * F0))
    window = cycle_window(time, F0, 15)
    amplitude = np.where(time < 10 / F0, 2.0, 0.5)
    signal = 1.5 + amplitude * np.cos(2 * np.pi * F0 * time)
    assert peak_swing(time, signal, window) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("first, second, expected", [
    (1.0, 1.1, 10.0), (1.1, 1.0, 10.0), (0.9, 1.0, 100 / 9), (1.0, 0.9, 100 / 9),
    (0.5, 1.0, 100.0), (0.8, 0.8, 0.0)])
def test_imbalance_either_order(first, second, expected):
    assert imbalance_pct(first, second) == pytest.approx(expected)


def test_bad_swings():
    for first, second in [(0.0, 1.0), (1.0, -0.2), (np.nan, 1.0), (1.0, np.inf)]:
        with pytest.raises(MeasurementError, match="positive and finite"):
            imbalance_pct(first, second)


def test_bad_waveforms(uneven_time):
    time = uneven_time(30 / F0, 1 / (200 * F0))
    window = cycle_window(time, F0, 15)
    signal = np.sin(2 * np.pi * F0 * time)
    holed = signal.copy()
    holed[10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        peak_swing(time, holed, window)
    with pytest.raises(MeasurementError, match="points"):
        peak_swing(time, signal[:-1], window)
    sparse = np.linspace(0, 30 / F0, 20)
    with pytest.raises(MeasurementError, match="fewer than 8"):
        peak_swing(sparse, np.sin(2 * np.pi * F0 * sparse), cycle_window(sparse, F0, 1))
