import numpy as np

from .errors import MeasurementError


def watts_to_dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if np.any(~np.isfinite(watts)) or np.any(watts <= 0):
        raise MeasurementError(f"power must be positive and finite to express in dBm, not {watts}")
    result = 10 * np.log10(watts / 1e-3)
    return float(result) if result.ndim == 0 else result


def dbm_to_watts(dbm):
    result = 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10)
    return float(result) if result.ndim == 0 else result


def tone_power_dbm(amplitude, resistance):
    """Power of a tone of peak amplitude |amplitude| volts across `resistance` ohms."""
    if resistance <= 0:
        raise MeasurementError(f"resistance must be positive, not {resistance}")
    return watts_to_dbm(np.abs(amplitude) ** 2 / (2 * resistance))


def available_power_dbm(source_peak, source_resistance=100.0):
    """Available power of a source of open-circuit peak voltage `source_peak`."""
    if source_resistance <= 0:
        raise MeasurementError(f"source resistance must be positive, not {source_resistance}")
    return watts_to_dbm(np.abs(source_peak) ** 2 / (8 * source_resistance))


def source_peak_for(power_dbm, source_resistance=100.0):
    """Open-circuit peak voltage that makes `power_dbm` available from the source."""
    return np.sqrt(8 * source_resistance * dbm_to_watts(power_dbm))


def gain_db(pout_dbm, pin_dbm):
    result = np.asarray(pout_dbm, dtype=float) - np.asarray(pin_dbm, dtype=float)
    return float(result) if result.ndim == 0 else result


def dc_power(supplies):
    """Sum of mean voltage times mean current over (voltage, current) pairs.

    Each current is the one the supply delivers. ngspice reports the current of a
    delivering voltage source as negative, so i(V) must be negated first.
    """
    supplies = list(supplies)
    if not supplies:
        raise MeasurementError("no supply given for the DC power")
    total = 0.0
    for number, (voltage, current) in enumerate(supplies):
        product = np.asarray(voltage, dtype=float) * np.asarray(current, dtype=float)
        if np.any(product < 0):
            raise MeasurementError(
                f"supply {number} absorbs power ({voltage} V, {current} A); "
                "pass the current it delivers")
        total = total + product
    if np.any(total <= 0):
        raise MeasurementError("the supplies deliver no DC power")
    return float(total) if np.ndim(total) == 0 else total


def pae_pct(pout_dbm, pin_dbm, supplies):
    """Power-added efficiency in percent, with the DC power summed over `supplies`."""
    added = dbm_to_watts(pout_dbm) - dbm_to_watts(pin_dbm)
    result = 100 * np.asarray(added) / dc_power(supplies)
    return float(result) if np.ndim(result) == 0 else result
