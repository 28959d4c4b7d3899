from collections import namedtuple

import numpy as np

from .errors import MeasurementError
from .tones import Window, _check_waveform, window_mean

Decay = namedtuple("Decay", "ratio early late")

# the kick must stand this far above what is left of the start-up
SETTLED_RATIO = 0.01


def _window(time, span, name):
    start, stop = (float(value) for value in span)
    if not stop > start:
        raise MeasurementError(f"{name} window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"{name} window {start:g} to {stop:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    if np.count_nonzero((time >= start) & (time <= stop)) < 8:
        raise MeasurementError(f"{name} window {start:g} to {stop:g} s holds fewer than 8 time points")
    return Window(start, stop, 1)


def ring_decay(time, signal, quiet, early, late):
    """RMS deviation from the quiescent level in the late window over that in the early one.

    `quiet` is a span before the kick, where the level is taken; `early` and `late`
    follow the kick, in that order. Each is (start, stop) in seconds.
    """
    time, signal = _check_waveform(time, signal)
    windows = [_window(time, span, name)
               for span, name in ((quiet, "quiet"), (early, "early"), (late, "late"))]
    if not (windows[0].stop <= windows[1].start and windows[1].stop <= windows[2].start):
        raise MeasurementError("the quiet, early and late windows must follow one another")

    level = window_mean(time, signal, windows[0])
    deviation = (signal - level) ** 2
    drift, early_rms, late_rms = (np.sqrt(window_mean(time, deviation, window)) for window in windows)
    if early_rms == 0 or drift > SETTLED_RATIO * early_rms:
        raise MeasurementError(
            f"the kick ({early_rms:.3g} rms) does not stand out of the quiescent drift ({drift:.3g} rms)")
    return Decay(float(late_rms / early_rms), float(early_rms), float(late_rms))
