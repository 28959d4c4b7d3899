from collections import namedtuple

import numpy as np

from .errors import MeasurementError
from .power import available_power_dbm, tone_power_dbm
from .tones import Window, _check_waveform, tone_phasor

Track = namedtuple("Track", "starts stops gains")

# a reference taken this close to its own earlier windows counts as settled
DRIFT_DB = 0.1

POINTS_PER_CYCLE = 64


def gain_track(time, source, output, frequency, starts, cycles, load=50.0, source_resistance=100.0):
    """Power gain of the tone over windows of `cycles` periods that begin at `starts`.

    `source` is the open-circuit source voltage, `output` the voltage across the load.
    Returns the windows' start and end times and their gains in dB.
    """
    time = _check_waveform(time)
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size < 1 or np.any(np.diff(starts) < cycles / frequency * (1 - 1e-9)):
        raise MeasurementError("the windows of a track must follow one another without overlap")
    stops = starts + cycles / frequency
    if starts[0] < time[0] or stops[-1] > time[-1] * (1 + 1e-12):
        raise MeasurementError(
            f"the track from {starts[0]:g} to {stops[-1]:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    gains = []
    for start, stop in zip(starts, stops):
        window = Window(float(start), float(stop), int(cycles * POINTS_PER_CYCLE))
        drive = abs(tone_phasor(time, source, window, frequency))
        if drive == 0:
            raise MeasurementError(f"no drive in the window ending at {stop:g} s")
        response = abs(tone_phasor(time, output, window, frequency))
        pout = tone_power_dbm(max(response, 1e-300), load)
        gains.append(pout - available_power_dbm(drive, source_resistance))
    return Track(starts, stops, np.array(gains))


def settled_gain(track, windows):
    """Mean gain of the last `windows` windows of a track, checked against the windows before them."""
    if windows < 1 or 2 * windows > track.gains.size:
        raise MeasurementError(f"a track of {track.gains.size} windows cannot give two spans of {windows}")
    last = float(np.mean(track.gains[-windows:]))
    before = float(np.mean(track.gains[-2 * windows:-windows]))
    if abs(last - before) > DRIFT_DB:
        raise MeasurementError(
            f"the gain still moves at the end of the track ({before:.3f} then {last:.3f} dB)")
    return last


def settling_time(track, edge, settled_db, tolerance_db=0.5):
    """Time from `edge` to the end of the first window from which on every gain lies within the tolerance.

    Only windows that begin at or after the edge count.
    """
    starts, stops, gains = track
    if stops.size < 2:
        raise MeasurementError("a track of one window has no settling to show")
    if not np.all(np.isfinite(gains)):
        raise MeasurementError("the gain track holds NaN or infinite values")
    after = np.nonzero(starts >= edge)[0]
    if after.size == 0:
        raise MeasurementError(f"no window of the track starts after the edge at {edge:g} s")
    outside = [index for index in after if abs(gains[index] - settled_db) > tolerance_db]
    first = outside[-1] + 1 if outside else after[0]
    if first == stops.size:
        raise MeasurementError(
            f"the gain is {gains[-1]:.3f} dB at the end of the track, outside {tolerance_db} dB "
            f"of {settled_db:.3f} dB")
    return float(stops[first] - edge)
