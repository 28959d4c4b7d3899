import numpy as np
import pytest

from pameas import MeasurementError, read_wrdata, ring_decay

F_RING = 3.5e9
KICK = 2e-9
NS = 1e-9
QUIET = (0.5 * NS, 1.9 * NS)


def damped_tone(time, tau, amplitude=0.05, level=1.48):
    after = np.clip(time - KICK, 0, None)
    tone = amplitude * np.exp(-after / tau) * np.sin(2 * np.pi * F_RING * after)
    return level + np.where(time > KICK, tone, 0.0)


def windows(cycles_apart):
    """Early and late windows of 5 cycles, a whole number of cycles apart."""
    period = 1 / F_RING
    early = (KICK + 2 * period, KICK + 7 * period)
    late = (early[0] + cycles_apart * period, early[1] + cycles_apart * period)
    return early, late


@pytest.mark.parametrize("tau", [0.8 * NS, 1.6 * NS, 3.2 * NS])
def test_known_decay(uneven_time, tau):
    time = uneven_time(12 * NS, 1 / (100 * F_RING))
    early, late = windows(21)
    decay = ring_decay(time, damped_tone(time, tau), QUIET, early, late)
    assert decay.ratio == pytest.approx(np.exp(-21 / F_RING / tau), rel=0.01)

    # mean square of the envelope over the window, half of it for the sine
    start, stop = (edge - KICK for edge in early)
    mean_square = tau / (2 * (stop - start)) * (np.exp(-2 * start / tau) - np.exp(-2 * stop / tau))
    assert decay.early == pytest.approx(0.05 * np.sqrt(mean_square / 2), rel=0.01)


def test_factor_of_two_in_time_constant(uneven_time):
    time = uneven_time(12 * NS, 1 / (100 * F_RING))
    early, late = windows(21)
    fast = ring_decay(time, damped_tone(time, 1 * NS), QUIET, early, late).ratio
    slow = ring_decay(time, damped_tone(time, 2 * NS), QUIET, early, late).ratio
    assert slow == pytest.approx(np.sqrt(fast), rel=0.01)
    assert fast < 0.5 * slow


def test_growing_tone_reads_above_one(uneven_time):
    time = uneven_time(12 * NS, 1 / (100 * F_RING))
    early, late = windows(21)
    decay = ring_decay(time, damped_tone(time, -2 * NS, amplitude=1e-3), QUIET, early, late)
    assert decay.ratio == pytest.approx(np.exp(21 / F_RING / (2 * NS)), rel=0.01)
    assert decay.ratio > 1


def test_kick_sign_and_level_do_not_matter(uneven_time):
    time = uneven_time(12 * NS, 1 / (100 * F_RING))
    early, late = windows(14)
    up = ring_decay(time, damped_tone(time, 1.5 * NS), QUIET, early, late)
    down = ring_decay(time, damped_tone(time, 1.5 * NS, amplitude=-0.05, level=0.0), QUIET, early, late)
    assert down.ratio == pytest.approx(up.ratio, rel=1e-6)


def test_ngspice_tank(cases):
    # 1 nH, 4 pF and 200 ohm in parallel: the envelope falls as exp(-t / 2RC)
    vectors = read_wrdata(cases / "ring_tran.txt")
    decay = ring_decay(vectors["time"], vectors["v(a)"], (0.2 * NS, 0.95 * NS),
                       (1.5 * NS, 3 * NS), (4.5 * NS, 6 * NS))
    assert decay.ratio == pytest.approx(np.exp(-3 / 1.6), rel=0.03)


def test_slow_start_up_is_refused(uneven_time):
    time = uneven_time(12 * NS, 1 / (100 * F_RING))
    early, late = windows(21)
    drifting = damped_tone(time, 1 * NS) + 0.01 * np.exp(-time / (2 * NS))
    with pytest.raises(MeasurementError, match="quiescent drift"):
        ring_decay(time, drifting, QUIET, early, late)


def test_no_kick_is_refused(uneven_time):
    time = uneven_time(12 * NS, 1 / (100 * F_RING))
    early, late = windows(21)
    with pytest.raises(MeasurementError, match="does not stand out"):
        ring_decay(time, np.full_like(time, 1.48), QUIET, early, late)


def test_bad_windows(uneven_time):
    time = uneven_time(12 * NS, 1 / (100 * F_RING))
    signal = damped_tone(time, 1 * NS)
    early, late = windows(21)
    with pytest.raises(MeasurementError, match="outside the record"):
        ring_decay(time, signal, QUIET, early, (late[0], 13 * NS))
    with pytest.raises(MeasurementError, match="follow one another"):
        ring_decay(time, signal, QUIET, late, early)
    with pytest.raises(MeasurementError, match="empty"):
        ring_decay(time, signal, QUIET, (early[1], early[0]), late)
    with pytest.raises(MeasurementError, match="fewer than 8"):
        ring_decay(time[::200], signal[::200], QUIET, early, late)


def test_garbled_input(uneven_time):
    time = uneven_time(12 * NS, 1 / (100 * F_RING))
    signal = damped_tone(time, 1 * NS)
    early, late = windows(21)
    holed = signal.copy()
    holed[len(holed) // 2] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        ring_decay(time, holed, QUIET, early, late)
    with pytest.raises(MeasurementError, match="points"):
        ring_decay(time, signal[:-3], QUIET, early, late)
    with pytest.raises(MeasurementError):
        ring_decay([], [], QUIET, early, late)
