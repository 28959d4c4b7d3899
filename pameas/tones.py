import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from .errors import MeasurementError

MIN_POINTS_PER_CYCLE = 64


@dataclass(frozen=True)
class Window:
    """A span of whole periods and the uniform grid it is resampled on."""

    start: float
    stop: float
    samples: int

    @property
    def duration(self):
        return self.stop - self.start

    def grid(self):
        return self.start + np.arange(self.samples) * (self.duration / self.samples)

    def bin(self, frequency):
        position = float(frequency) * self.duration
        index = round(position)
        if abs(position - index) > 1e-6:
            raise MeasurementError(
                f"{frequency:g} Hz is off-bin in a {self.duration:g} s window "
                f"(bin spacing {1 / self.duration:g} Hz)")
        if index < 0 or 2 * index >= self.samples:
            raise MeasurementError(
                f"{frequency:g} Hz lies outside 0 to {self.samples / (2 * self.duration):g} Hz")
        return index


def _as_fraction(frequency):
    if not math.isfinite(frequency) or frequency <= 0:
        raise MeasurementError(f"tone frequency must be positive, not {frequency!r}")
    fraction = Fraction(frequency).limit_denominator(1000)
    if abs(float(fraction) - frequency) > 1e-9 * frequency:
        raise MeasurementError(f"{frequency!r} Hz is not a ratio of small integers")
    return fraction


def common_period(tones):
    """Shortest span holding a whole number of cycles of every tone."""
    fractions = [_as_fraction(float(tone)) for tone in np.atleast_1d(tones)]
    numerator = 0
    denominator = 1
    for fraction in fractions:
        numerator = math.gcd(numerator, fraction.numerator)
        denominator = denominator * fraction.denominator // math.gcd(denominator, fraction.denominator)
    return denominator / numerator


def _check_waveform(time, signal=None):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("time must be a vector of two or more points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not decrease")
    if signal is None:
        return time
    signal = np.asarray(signal)
    if np.iscomplexobj(signal):
        raise MeasurementError("a waveform must be real")
    if signal.shape != time.shape:
        raise MeasurementError(f"signal has {signal.shape} points, time has {time.shape}")
    if not np.all(np.isfinite(signal)):
        raise MeasurementError("signal holds NaN or infinite values")
    return time, signal


def cycle_window(time, tones, cycles, stop=None, points_per_cycle=MIN_POINTS_PER_CYCLE):
    """Window of `cycles` common periods of `tones` ending at `stop` (default the last time point).

    The grid has `points_per_cycle` samples in every cycle of the highest tone.
    """
    time = _check_waveform(time)
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"cycles must be a positive whole number, not {cycles!r}")
    if points_per_cycle < MIN_POINTS_PER_CYCLE or int(points_per_cycle) != points_per_cycle:
        raise MeasurementError(f"points_per_cycle must be a whole number of at least {MIN_POINTS_PER_CYCLE}")

    duration = int(cycles) * common_period(tones)
    stop = time[-1] if stop is None else float(stop)
    start = stop - duration
    slack = 1e-9 * duration
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"{int(cycles)} periods ({duration:g} s) ending at {stop:g} s do not fit in the "
            f"waveform, which spans {time[0]:g} to {time[-1]:g} s")

    highest_cycles = round(float(np.max(tones)) * duration)
    return Window(float(start), float(stop), int(highest_cycles * points_per_cycle))


def resample(time, signal, window):
    time, signal = _check_waveform(time, signal)
    return np.interp(window.grid(), time, signal)


def tone_phasor(time, signal, window, frequency):
    """Complex amplitude (peak volts or amperes) at `frequency`, a scalar or a sequence.

    The phase is that of a cosine referred to time zero, so A cos(2 pi f t + phi)
    gives A exp(j phi). A frequency of zero gives the mean.
    """
    spectrum = np.fft.rfft(resample(time, signal, window)) / window.samples
    frequencies = np.atleast_1d(np.asarray(frequency, dtype=float))
    phasors = np.empty(frequencies.shape, dtype=complex)
    for position, tone in enumerate(frequencies):
        index = window.bin(tone)
        scale = 1.0 if index == 0 else 2.0
        phasors[position] = scale * spectrum[index] * np.exp(-2j * np.pi * tone * window.start)
    return phasors[0] if np.ndim(frequency) == 0 else phasors


def window_mean(time, signal, window):
    """Time average over the window, integrating the raw samples by the trapezoid rule."""
    time, signal = _check_waveform(time, signal)
    inside = (time > window.start) & (time < window.stop)
    edges = np.interp([window.start, window.stop], time, signal)
    points = np.concatenate([[window.start], time[inside], [window.stop]])
    values = np.concatenate([[edges[0]], signal[inside], [edges[1]]])
    area = np.sum(np.diff(points) * (values[1:] + values[:-1])) / 2
    return float(area / window.duration)
