from .errors import MeasurementError
from .power import tone_power_dbm
from .tones import cycle_window, tone_phasor


def imd3_dbc(tone_low_dbm, tone_high_dbm, product_low_dbm, product_high_dbm):
    """Worse third-order product (2f1-f2 or 2f2-f1) relative to the weaker tone."""
    return max(product_low_dbm, product_high_dbm) - min(tone_low_dbm, tone_high_dbm)


def two_tone(time, signal, f1, f2, resistance, cycles=1, stop=None, points_per_cycle=64):
    """Tone and third-order product powers of a two-tone waveform across `resistance`.

    The window holds `cycles` common periods of f1 and f2 ending at `stop`.
    """
    if not 0 < f1 < f2:
        raise MeasurementError(f"two tones need 0 < f1 < f2, not {f1:g} and {f2:g} Hz")
    if 2 * f1 - f2 <= 0:
        raise MeasurementError(f"2f1 - f2 is not a positive frequency for {f1:g} and {f2:g} Hz")
    window = cycle_window(time, [f1, f2], cycles, stop, points_per_cycle)
    frequencies = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    phasors = tone_phasor(time, signal, window, frequencies)
    tone_low, tone_high, product_low, product_high = (
        tone_power_dbm(phasor, resistance) for phasor in phasors)
    return {
        "tone_low_dbm": tone_low,
        "tone_high_dbm": tone_high,
        "product_low_dbm": product_low,
        "product_high_dbm": product_high,
        "imd3_dbc": imd3_dbc(tone_low, tone_high, product_low, product_high),
    }
