import numpy as np
import pytest

from pameas import MeasurementError, Track, gain_track, settled_gain, settling_time

F0 = 2.44e9
NS = 1e-9
EDGE = 20 * NS
STOP = 300 * NS


def record(uneven_time, gain_db):
    """Source and load voltages whose power gain follows gain_db(time)."""
    time = uneven_time(STOP, 1 / (40 * F0))
    source = 0.2 * np.sin(2 * np.pi * F0 * time)
    # available power |vs|^2 / 800 into 50 ohm as |vout|^2 / 100
    output = source * np.sqrt(10 ** (gain_db(time) / 10) / 8)
    return time, source, output


def consecutive(start=EDGE, stop=STOP, cycles=4):
    return np.arange(start, stop - cycles / F0 * 0.999, cycles / F0)


def exponential(final, step, tau):
    return lambda time: final + np.where(time > EDGE, step * np.exp(-(time - EDGE) / tau), step)


@pytest.mark.parametrize("step", [6.0, -6.0])
@pytest.mark.parametrize("tau", [20 * NS, 40 * NS])
def test_known_settling(uneven_time, step, tau):
    time, source, output = record(uneven_time, exponential(9.0, step, tau))
    track = gain_track(time, source, output, F0, consecutive(), 4)
    width = 4 / F0
    assert settled_gain(track, 8) == pytest.approx(9.0, abs=0.01)
    expected = tau * np.log(abs(step) / 0.5)
    assert expected <= settling_time(track, EDGE, 9.0) <= expected + 2 * width


def test_factor_of_two(uneven_time):
    times = []
    for tau in (20 * NS, 40 * NS):
        time, source, output = record(uneven_time, exponential(9.0, 6.0, tau))
        times.append(settling_time(gain_track(time, source, output, F0, consecutive(), 4), EDGE, 9.0))
    assert times[1] == pytest.approx(2 * times[0], rel=0.05)


def test_gain_is_power_gain(uneven_time):
    time, source, output = record(uneven_time, lambda time: np.full_like(time, 3.0))
    track = gain_track(time, source, output, F0, consecutive(), 4)
    assert np.allclose(track.gains, 3.0, atol=0.01)

    # twice the load voltage is 6 dB more
    doubled = gain_track(time, source, 2 * output, F0, consecutive(), 4)
    assert np.allclose(doubled.gains - track.gains, 20 * np.log10(2), atol=0.01)


def track(gains, stops=np.arange(1, 41) * NS):
    return Track(stops - 0.5 * NS, stops, gains)


def test_last_excursion_counts():
    stops = np.arange(1, 41) * NS
    gains = np.full(40, 9.0)

    # a large early excursion, then a small late one past the tolerance
    early_large = gains.copy()
    early_large[[3, 4]] = 3.0
    early_large[20] = 9.7
    assert settling_time(track(early_large), 0.0, 9.0) == pytest.approx(22 * NS)

    # the same two the other way round
    late_large = gains.copy()
    late_large[3] = 9.7
    late_large[[20, 21]] = 3.0
    assert settling_time(track(late_large), 0.0, 9.0) == pytest.approx(23 * NS)

    # within the tolerance from the first window on
    assert settling_time(track(gains + 0.4), 0.0, 9.0) == pytest.approx(1 * NS)


def test_windows_before_the_edge_are_ignored():
    stops = np.arange(1, 41) * NS
    gains = np.full(40, 9.0)
    gains[:10] = -30.0
    assert settling_time(track(gains), 10 * NS, 9.0) == pytest.approx(1 * NS)
    assert settling_time(track(gains), 5 * NS, 9.0) == pytest.approx(6 * NS)


def test_unsettled_and_garbled():
    stops = np.arange(1, 41) * NS
    drifting = track(np.linspace(6.0, 9.0, 40))
    with pytest.raises(MeasurementError, match="end of the track"):
        settling_time(drifting, 0.0, 9.8)
    with pytest.raises(MeasurementError, match="still moves"):
        settled_gain(drifting, 8)
    with pytest.raises(MeasurementError, match="cannot give two spans"):
        settled_gain(drifting, 30)
    with pytest.raises(MeasurementError, match="NaN"):
        settling_time(track(np.where(stops > 20 * NS, np.nan, 9.0)), 0.0, 9.0)
    with pytest.raises(MeasurementError, match="starts after the edge"):
        settling_time(track(np.full(40, 9.0)), 45 * NS, 9.0)
    with pytest.raises(MeasurementError, match="one window"):
        settling_time(track(np.array([9.0]), stops[:1]), 0.0, 9.0)


def test_track_outside_record(uneven_time):
    time, source, output = record(uneven_time, lambda time: np.full_like(time, 3.0))
    with pytest.raises(MeasurementError, match="outside the record"):
        gain_track(time, source, output, F0, consecutive(stop=STOP + 10 * NS), 4)
    with pytest.raises(MeasurementError, match="without overlap"):
        gain_track(time, source, output, F0, [EDGE, EDGE + 1 / F0], 4)
    with pytest.raises(MeasurementError, match="no drive"):
        gain_track(time, 0 * source, output, F0, consecutive(), 4)


def test_bursts(uneven_time):
    time, source, output = record(uneven_time, exponential(9.0, -6.0, 20 * NS))
    starts = EDGE + np.arange(11) * 25 * NS
    gate = np.zeros_like(time)
    for start in starts:
        gate[(time >= start) & (time < start + 19 / F0)] = 1.0
    track = gain_track(time, source * gate, output * gate, F0, starts + 5 / F0, 12)
    assert np.all(np.diff(track.gains) > 0)

    # -6 dB decays to 0.5 dB in 49.7 ns: the window of the burst at 50 ns is the first within
    assert settling_time(track, EDGE, 9.0) == pytest.approx(50 * NS + 17 / F0)
