import numpy as np

from .errors import MeasurementError
from .tones import _check_waveform, window_mean


def peak_swing(time, signal, window):
    """Largest excursion of `signal` from its mean over the window."""
    time, signal = _check_waveform(time, signal)
    inside = (time >= window.start) & (time <= window.stop)
    if np.count_nonzero(inside) < 8:
        raise MeasurementError(
            f"the window {window.start:g} to {window.stop:g} s holds fewer than 8 time points")
    return float(np.abs(signal[inside] - window_mean(time, signal, window)).max())


def imbalance_pct(first, second):
    """Larger of two swings over the smaller, less one, in percent."""
    swings = np.array([first, second], dtype=float)
    if not np.all(np.isfinite(swings)) or np.any(swings <= 0):
        raise MeasurementError(f"swings must be positive and finite, not {first!r} and {second!r}")
    return float(100 * (swings.max() / swings.min() - 1))
