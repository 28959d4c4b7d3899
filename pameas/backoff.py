from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .imd import two_tone
from .power import dbm_to_watts, watts_to_dbm
from .tones import Window, _check_waveform, common_period, window_mean


@dataclass(frozen=True)
class Limits:
    """What the two-tone loop accepts and how far it may go."""

    tolerance_db: float = 0.25
    # the window's envelope periods must agree this closely
    drift_db: float = 0.05
    node_drift_v: float = 0.005
    # the window starts this long after a drive change at the earliest
    guard: float = 10e-9
    periods: int = 10
    steps: int = 2
    corrections: int = 3
    # an unsettled error is corrected at once when it exceeds the tolerance by this many drifts
    early: float = 4.0
    slope_range: tuple = (0.5, 3.0)


@dataclass(frozen=True)
class Backoff:
    drive_dbm: float
    target_dbm: float
    total_dbm: float
    backoff_db: float
    imd3_dbc: float
    tones: dict
    window: Window
    settle: float
    two_tone_time: float
    corrections: int
    first_total_dbm: float
    drift_db: float
    node_drift_v: float


def envelope_period(f1, f2):
    """Period of the two tones' envelope, over which the mean output power is exact."""
    if not 0 < f1 < f2:
        raise MeasurementError(f"two tones need 0 < f1 < f2, not {f1:g} and {f2:g} Hz")
    period = 1 / (f2 - f1)
    # every in-band mixing product falls on a multiple of f2 - f1 only when 2 f1 does
    position = 2 * f1 * period
    if abs(position - round(position)) > 1e-6:
        raise MeasurementError(f"2 f1 is not a multiple of f2 - f1 for {f1:g} and {f2:g} Hz")
    return period


def mean_power_dbm(time, signal, start, stop, resistance):
    """Mean power of a voltage across `resistance` from start to stop, in dBm."""
    time, signal = _check_waveform(time, signal)
    if start < time[0] or stop > time[-1] * (1 + 1e-12) or stop <= start:
        raise MeasurementError(
            f"the span {start:g} to {stop:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    watts = window_mean(time, signal ** 2, Window(start, stop, 1)) / resistance
    if watts <= 0:
        raise MeasurementError(f"no output from {start:g} to {stop:g} s")
    return watts_to_dbm(watts)


def slope_at(pin_dbm, pout_dbm, pin_point):
    """Slope of output against input power, in dB/dB, on the sweep's segment holding `pin_point`."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.ndim != 1 or pin.size < 2 or pout.shape != pin.shape or np.any(np.diff(pin) <= 0):
        raise MeasurementError("a slope needs two or more rising drive levels and one output each")
    if not np.all(np.isfinite(pin)) or not np.all(np.isfinite(pout)):
        raise MeasurementError("a sweep holds NaN or infinite values")
    if not pin[0] <= pin_point <= pin[-1]:
        raise MeasurementError(f"{pin_point:.3f} dBm lies outside the sweep ({pin[0]:.2f} to {pin[-1]:.2f} dBm)")
    index = int(np.clip(np.searchsorted(pin, pin_point), 1, pin.size - 1))
    return float((pout[index] - pout[index - 1]) / (pin[index] - pin[index - 1]))


def _record(record, stop, nodes):
    for name in ("time", "output", *nodes):
        if name not in record:
            raise MeasurementError(f"the stage's record lacks {name}")
    time, output = _check_waveform(record["time"], record["output"])
    if time[-1] < stop * (1 - 1e-12):
        raise MeasurementError(f"the stage's record ends at {time[-1]:g} s, before {stop:g} s")
    for name in nodes:
        _check_waveform(time, record[name])
    return time, output


def _drift(record, time, output, first, period, count, nodes, resistance):
    """Largest change of mean output power and of every slow node's mean from one envelope period to the next."""
    spans = [(first + index * period, first + (index + 1) * period) for index in range(count)]
    powers = [mean_power_dbm(time, output, start, stop, resistance) for start, stop in spans]
    power = max(abs(later - earlier) for earlier, later in zip(powers, powers[1:]))
    node = 0.0
    for name in nodes:
        signal = np.asarray(record[name], dtype=float)
        means = [window_mean(time, signal, Window(start, stop, 1)) for start, stop in spans]
        node = max([node] + [abs(later - earlier) for earlier, later in zip(means, means[1:])])
    return power, node


def hold_backoff(stage, p1db_dbm, drive_dbm, slope, f1, f2, backoff_db=6.0, resistance=50.0, limits=Limits()):
    """Run two tones on `stage` until their settled total output lies within tolerance of P1dB less the back-off.

    `stage` has a start time, names of slow nodes, drive(total_dbm) that sets the two tones' total
    available input from the present time on, and advance(stop) that runs it to `stop` and returns its
    record from time zero ("time", "output" and every slow node). The stage is run in steps of part
    of an envelope period. The drive is corrected by the error over the stage's slope once the window
    has settled, or earlier when the error is far larger than the window's drift.
    """
    period = envelope_period(f1, f2)
    window_periods = round(common_period([f1, f2]) / period)
    compared = max(window_periods, 2)
    nodes = tuple(stage.nodes)
    target = p1db_dbm - backoff_db
    low, high = limits.slope_range
    if not low <= slope <= high:
        raise MeasurementError(f"a slope of {slope:.3f} dB/dB lies outside {low} to {high}")

    start = float(stage.start)
    changed = start
    stage.drive(drive_dbm)
    step = period / limits.steps
    points = []
    first_total = None
    drift_db = node_drift = float("nan")
    corrections = 0
    for index in range(limits.periods * limits.steps):
        stop = start + (index + 1) * step
        record = stage.advance(stop)
        time, output = _record(record, stop, nodes)
        first = stop - compared * period
        if first < changed + limits.guard - 1e-3 * step:
            continue
        drift_db, node_drift = _drift(record, time, output, first, period, compared, nodes, resistance)
        steady = drift_db <= limits.drift_db and node_drift <= limits.node_drift_v
        if steady:
            tones = two_tone(time, output, f1, f2, resistance, cycles=1, stop=stop)
            total = watts_to_dbm(sum(dbm_to_watts(tones[key]) for key in ("tone_low_dbm", "tone_high_dbm")))
        else:
            # tones and products together over the last envelope period
            total = mean_power_dbm(time, output, stop - period, stop, resistance)
            if abs(total - target) <= limits.tolerance_db + limits.early * drift_db:
                continue
        first_total = total if first_total is None else first_total
        error = total - target
        if steady and abs(error) <= limits.tolerance_db:
            window = Window(stop - window_periods * period, stop, 1)
            return Backoff(drive_dbm, target, total, p1db_dbm - total, tones["imd3_dbc"], tones, window,
                           window.start - changed, stop - start, corrections, first_total, drift_db, node_drift)
        if corrections == limits.corrections:
            raise MeasurementError(
                f"the two tones reach {total:.2f} dBm, {error:+.2f} dB from the target of {target:.2f} dBm, "
                f"after {corrections} corrections")
        points.append((drive_dbm, total))

        # the stage's own slope once two drives are known
        if len(points) >= 2 and points[-1][0] != points[-2][0]:
            slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
            slope = float(np.clip(slope, low, high))
        drive_dbm -= error / slope
        corrections += 1
        changed = stop
        stage.drive(drive_dbm)

    raise MeasurementError(
        f"the two tones have not settled in {limits.periods} envelope periods of {period * 1e9:.4g} ns "
        f"(last drift {drift_db:.3f} dB and {node_drift * 1e3:.1f} mV, allowed {limits.drift_db} dB "
        f"and {limits.node_drift_v * 1e3:.1f} mV)")
