import numpy as np

from .errors import MeasurementError


def _levels(pin_dbm, *columns):
    pin = np.asarray(pin_dbm, dtype=float)
    if pin.ndim != 1 or pin.size < 2:
        raise MeasurementError("a sweep needs two or more drive levels")
    if np.any(np.diff(pin) <= 0):
        raise MeasurementError(f"drive levels must rise strictly, not {pin}")
    arrays = [pin]
    for column in columns:
        column = np.asarray(column, dtype=float)
        if column.shape != pin.shape:
            raise MeasurementError(f"{column.size} values for {pin.size} drive levels")
        arrays.append(column)
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("a sweep holds NaN or infinite values")
    return arrays


def _between(pin, values, index, fraction):
    pin_point = pin[index - 1] + fraction * (pin[index] - pin[index - 1])
    value = values[index - 1] + fraction * (values[index] - values[index - 1])
    return pin_point, value


def p1db(pin_dbm, pout_dbm, reference_gain_db=None):
    """Input and output power where the gain first falls 1 dB below the reference.

    The reference is the gain at the lowest drive unless given. Returns (pin_1db, pout_1db).
    """
    pin, pout = _levels(pin_dbm, pout_dbm)
    gain = pout - pin
    reference = gain[0] if reference_gain_db is None else float(reference_gain_db)
    compression = reference - gain

    crossed = np.nonzero(compression >= 1.0)[0]
    if crossed.size == 0:
        raise MeasurementError(
            f"gain never falls 1 dB below {reference:.3f} dB (least {gain.min():.3f} dB "
            f"at {pin[gain.argmin()]:.2f} dBm in)")
    index = crossed[0]
    if index == 0:
        raise MeasurementError(
            f"gain at the lowest drive ({gain[0]:.3f} dB) is already 1 dB below {reference:.3f} dB")

    fraction = (1.0 - compression[index - 1]) / (compression[index] - compression[index - 1])
    pin_1db, _ = _between(pin, pout, index, fraction)
    return float(pin_1db), float(pin_1db + reference - 1.0)


def gain_expansion(pin_dbm, pout_dbm):
    """Largest gain over the sweep less the gain at the lowest drive, in dB (0 when it never rises)."""
    pin, pout = _levels(pin_dbm, pout_dbm)
    gain = pout - pin
    return float(gain.max() - gain[0])


def pin_within(pin_dbm, values, limit):
    """Largest input power at which a per-level quantity stays at or below `limit`.

    Interpolated linearly between the last level within the limit and the first beyond it.
    The highest level is returned when the quantity never passes the limit.
    """
    pin, values = _levels(pin_dbm, values)
    beyond = np.nonzero(values > limit)[0]
    if beyond.size == 0:
        return float(pin[-1])
    index = beyond[0]
    if index == 0:
        raise MeasurementError(f"{values[0]:.3f} at the lowest drive already exceeds {limit:.3f}")
    fraction = (limit - values[index - 1]) / (values[index] - values[index - 1])
    return float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))


def value_at_pin(pin_dbm, values, pin_target):
    """Another per-level quantity at `pin_target`, interpolated linearly in input power."""
    pin, values = _levels(pin_dbm, values)
    if not pin[0] <= pin_target <= pin[-1]:
        raise MeasurementError(f"{pin_target:.3f} dBm lies outside the sweep ({pin[0]:.2f} to {pin[-1]:.2f} dBm)")
    return float(np.interp(pin_target, pin, values))


def pin_at_pout(pin_dbm, pout_dbm, pout_target):
    """Input power where the output first reaches `pout_target`, interpolated linearly."""
    pin, pout = _levels(pin_dbm, pout_dbm)
    reached = np.nonzero(pout >= pout_target)[0]
    if reached.size == 0:
        raise MeasurementError(f"output never reaches {pout_target:.3f} dBm (most {pout.max():.3f} dBm)")
    index = reached[0]
    if index == 0:
        if pout[0] == pout_target:
            return float(pin[0])
        raise MeasurementError(
            f"{pout_target:.3f} dBm lies below the lowest level's output ({pout[0]:.3f} dBm)")
    fraction = (pout_target - pout[index - 1]) / (pout[index] - pout[index - 1])
    pin_point, _ = _between(pin, pout, index, fraction)
    return float(pin_point)


def value_at_backoff(pin_dbm, pout_dbm, values, backoff_db=6.0, reference_gain_db=None):
    """A per-level quantity where the output is `backoff_db` below the output P1dB.

    Returns (pin_dbm, value) at that point.
    """
    _, pout_1db = p1db(pin_dbm, pout_dbm, reference_gain_db)
    pin_point = pin_at_pout(pin_dbm, pout_dbm, pout_1db - backoff_db)
    return pin_point, value_at_pin(pin_dbm, values, pin_point)
