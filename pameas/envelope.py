from collections import namedtuple

import numpy as np

from .errors import MeasurementError
from .tones import _check_waveform

Step = namedtuple("Step", "before after change time")

# a step smaller than this is no step to time, and a node that moves more than this share of its
# step over the last span is not settled
MIN_CHANGE = 10e-3
SETTLED_SHARE = 0.05


class StepTooSmall(MeasurementError):
    pass


def _smoothed(time, signal, span):
    """The signal averaged over `span` seconds ending at each point, on a uniform grid."""
    grid = np.arange(time[0], time[-1], span / 64)
    values = np.interp(grid, time, signal)
    kernel = np.ones(64) / 64
    return grid[63:], np.convolve(values, kernel, mode="valid")


def step_time(time, signal, edge, stop, hold, fraction=0.9, carrier=None):
    """Time from `edge` until a slow node has covered `fraction` of its move from before the edge.

    The level before the edge is the mean over `hold` seconds before it, the level after is the mean
    over the last `hold` seconds before `stop`. With `carrier` set, the node is first averaged over
    one carrier period so that its ripple does not cross the threshold early.
    """
    time = _check_waveform(time)
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape or not np.all(np.isfinite(signal)):
        raise MeasurementError("the node's record does not match its time axis or holds NaN")
    if not 0 < fraction < 1 or hold <= 0 or not time[0] <= edge - hold or not edge + 2 * hold <= stop <= time[-1]:
        raise MeasurementError(f"a step at {edge:g} s held to {stop:g} s does not fit the record")
    if carrier:
        time, signal = _smoothed(time, signal, 1 / carrier)
    before = float(np.mean(signal[(time >= edge - hold) & (time <= edge)]))
    after = float(np.mean(signal[(time >= stop - hold) & (time <= stop)]))
    earlier = float(np.mean(signal[(time >= stop - 2 * hold) & (time < stop - hold)]))
    change = after - before
    if abs(change) < MIN_CHANGE:
        raise StepTooSmall(f"the node moves {1e3 * change:.2f} mV, under {1e3 * MIN_CHANGE:g} mV")
    if abs(after - earlier) > SETTLED_SHARE * abs(change):
        raise MeasurementError(f"the node still moves at the end of its step ({earlier:.4f} then {after:.4f} V)")
    inside = (time > edge) & (time <= stop)
    progress = (signal[inside] - before) / change
    reached = np.nonzero(progress >= fraction)[0]
    if reached.size == 0:
        raise MeasurementError(f"the node never covers {100 * fraction:g} % of its step")
    return Step(before, after, change, float(time[inside][reached[0]] - edge))
