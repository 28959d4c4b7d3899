import numpy as np
import pytest

from pameas import MeasurementError, StepTooSmall, step_time

F0 = 2.44e9
NS = 1e-9
EDGE = 100 * NS
STOP = 300 * NS
HOLD = 15 * NS


def node(uneven_time, step, tau, ripple=0.01):
    """A slow node that moves by `step` with time constant `tau` after the edge, with carrier ripple."""
    time = uneven_time(STOP, 1 / (40 * F0))
    move = np.where(time > EDGE, step * (1 - np.exp(-(time - EDGE) / tau)), 0.0)
    return time, 1.3 + move + ripple * np.sin(2 * np.pi * F0 * time)


@pytest.mark.parametrize("step", [0.2, -0.2])
@pytest.mark.parametrize("tau", [10 * NS, 20 * NS])
def test_exponential_step(uneven_time, step, tau):
    time, signal = node(uneven_time, step, tau)
    result = step_time(time, signal, EDGE, STOP, HOLD, carrier=F0)
    assert result.change == pytest.approx(step, abs=2e-3)
    assert result.before == pytest.approx(1.3, abs=2e-3)
    # 90 % of an exponential step takes ln(10) time constants; the carrier average adds half a period
    assert result.time == pytest.approx(np.log(10) * tau + 0.5 / F0, rel=0.03)


def test_ripple_does_not_cross_early(uneven_time):
    time, signal = node(uneven_time, 0.05, 20 * NS, ripple=0.04)
    assert step_time(time, signal, EDGE, STOP, HOLD, carrier=F0).time == pytest.approx(np.log(10) * 20 * NS, rel=0.05)


def test_too_small_a_step(uneven_time):
    time, signal = node(uneven_time, 0.005, 10 * NS)
    with pytest.raises(StepTooSmall):
        step_time(time, signal, EDGE, STOP, HOLD, carrier=F0)


def test_step_outside_the_record(uneven_time):
    time, signal = node(uneven_time, 0.2, 10 * NS)
    with pytest.raises(MeasurementError):
        step_time(time, signal, EDGE, 2 * STOP, HOLD)
    with pytest.raises(MeasurementError):
        step_time(time, signal, 5 * NS, STOP, HOLD)


def test_garbled_record(uneven_time):
    time, signal = node(uneven_time, 0.2, 10 * NS)
    signal[len(signal) // 2] = np.nan
    with pytest.raises(MeasurementError):
        step_time(time, signal, EDGE, STOP, HOLD)
    with pytest.raises(MeasurementError):
        step_time(time, signal[:-3], EDGE, STOP, HOLD)


def test_a_node_still_moving(uneven_time):
    time, signal = node(uneven_time, 0.2, 400 * NS)
    with pytest.raises(MeasurementError, match="still moves"):
        step_time(time, signal, EDGE, STOP, HOLD, carrier=F0)
