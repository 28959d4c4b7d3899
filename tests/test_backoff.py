import numpy as np
import pytest

from pameas import Limits, MeasurementError, envelope_period, hold_backoff, mean_power_dbm, read_wrdata, slope_at

F1 = 2.43e9
F2 = 2.45e9
NS = 1e-9
P1DB_DBM = 14.0
FIRST_DBM = 0.0
GAIN_DB = 8.0


class Stage:
    """Two tones through a cubic stage whose gain relaxes toward a level set by the drive."""

    nodes = ("v(gate)",)

    def __init__(self, expansion=0.0, tau=5 * NS, rest_db=0.0, growth_db=0.0, gate_growth_v=0.0, start=20 * NS):
        self.expansion = expansion
        self.rest_db = rest_db
        self.tau = tau
        self.growth_db = growth_db
        self.gate_growth_v = gate_growth_v
        self.start = start
        self.changes = []
        self.clock = start
        self.stops = []

    def drive(self, total_dbm):
        self.changes.append((self.clock, total_dbm))

    def gain_target(self, total_dbm):
        return GAIN_DB + self.expansion * (total_dbm - FIRST_DBM + 3.0)

    def advance(self, stop):
        self.clock = stop
        self.stops.append(stop)
        time = np.linspace(0.0, stop, int(round(stop * 40 * F2)) + 1)
        drive = np.full(time.shape, -np.inf)
        for moment, level in self.changes:
            drive[time >= moment] = level
        on = np.isfinite(drive)

        # first-order gain state, exact for piecewise constant targets
        target = np.where(on, self.gain_target(np.where(on, drive, 0.0)), GAIN_DB + self.rest_db)
        gain = np.empty_like(time)
        gain[0] = GAIN_DB + self.rest_db
        decay = np.exp(-np.diff(time) / self.tau)
        for index in range(1, time.size):
            gain[index] = target[index] + (gain[index - 1] - target[index]) * decay[index - 1]
        gain = gain + self.growth_db * np.maximum(time - self.start, 0) / (50 * NS)

        # per-tone peak volts into 50 ohm, then a mild cubic
        amplitude = np.where(on, np.sqrt(2 * 50.0 * 1e-3 * 10 ** ((np.where(on, drive, 0.0) - 3.0103 + gain) / 10)), 0.0)
        unit = np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time)
        output = amplitude * (unit - 0.01 * unit ** 3) / (1 - 0.01 * 2.25)
        gate = 1.2 + 0.01 * (gain - GAIN_DB) + self.gate_growth_v * np.maximum(time - self.start, 0) / (50 * NS)
        return {"time": time, "output": output, "v(gate)": gate}


def expected_total(stage, drive_dbm):
    return drive_dbm + stage.gain_target(drive_dbm)


def test_envelope_power_is_exact_over_one_envelope_period(uneven_time):
    period = envelope_period(F1, F2)
    assert period == pytest.approx(50 * NS)
    time = uneven_time(120 * NS, 1 / (60 * F2))
    signal = 2.0 * np.cos(2 * np.pi * F1 * time + 0.3) + 1.0 * np.cos(2 * np.pi * F2 * time - 1.1)
    # 2 V and 1 V peak across 50 ohm: 40 mW and 10 mW
    expected = 10 * np.log10(50.0)
    assert mean_power_dbm(time, signal, 10 * NS, 10 * NS + period, 50.0) == pytest.approx(expected, abs=0.02)
    assert mean_power_dbm(time, signal, 60 * NS, 60 * NS + period, 100.0) == pytest.approx(expected - 3.0103, abs=0.02)
    with pytest.raises(MeasurementError, match="outside the record"):
        mean_power_dbm(time, signal, 80 * NS, 80 * NS + period, 50.0)
    with pytest.raises(MeasurementError, match="not a multiple"):
        envelope_period(2.43e9, 2.4515e9)


def test_slope_of_the_segment():
    pin = np.array([-20.0, -2.0, 2.0, 4.0, 6.0])
    pout = np.array([-10.0, 8.0, 13.0, 15.0, 16.0])
    assert slope_at(pin, pout, 3.0) == pytest.approx(1.0)
    assert slope_at(pin, pout, 0.0) == pytest.approx(1.25)
    assert slope_at(pin, pout, 5.0) == pytest.approx(0.5)
    with pytest.raises(MeasurementError, match="rising"):
        slope_at(pin[::-1], pout[::-1], 3.0)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        slope_at(pin, pout, 7.0)
    with pytest.raises(MeasurementError, match="NaN"):
        slope_at(pin, np.where(pin > 0, np.nan, pout), 3.0)


def test_linear_stage_lands_at_once():
    stage = Stage()
    target = P1DB_DBM - 6.0
    first = target - GAIN_DB
    result = hold_backoff(stage, P1DB_DBM, first, 1.0, F1, F2)
    assert result.corrections == 0
    assert abs(result.total_dbm - target) <= 0.25
    assert result.backoff_db == pytest.approx(6.0, abs=0.25)
    assert result.window.duration == pytest.approx(100 * NS)
    # the first step past the guard
    assert result.settle == pytest.approx(25 * NS)
    assert result.two_tone_time == pytest.approx(125 * NS)
    assert result.imd3_dbc == pytest.approx(20 * np.log10(0.0075 / (1 - 0.0225)), abs=0.2)


def test_expanding_stage_is_corrected():
    stage = Stage(expansion=0.5)
    target = P1DB_DBM - 6.0
    # the single-tone table saw no expansion, so the first drive is 1.5 dB too strong
    first = target - GAIN_DB
    result = hold_backoff(stage, P1DB_DBM, first, 1.0, F1, F2)
    assert result.first_total_dbm - target == pytest.approx(1.5, abs=0.15)
    assert 1 <= result.corrections <= 3
    assert abs(result.total_dbm - target) <= 0.25
    assert result.total_dbm == pytest.approx(expected_total(stage, result.drive_dbm), abs=0.1)
    assert result.drive_dbm < first

    # one correction is not enough from a slope of 1 dB/dB
    with pytest.raises(MeasurementError, match="after 1 corrections"):
        hold_backoff(Stage(expansion=0.5), P1DB_DBM, first, 1.0, F1, F2, limits=Limits(corrections=1))


def test_compressing_stage_is_corrected_upward():
    stage = Stage(expansion=-0.4)
    target = P1DB_DBM - 6.0
    first = target - GAIN_DB
    result = hold_backoff(stage, P1DB_DBM, first, 1.0, F1, F2)
    assert result.first_total_dbm < target - 0.25
    assert abs(result.total_dbm - target) <= 0.25
    assert result.drive_dbm > first


def test_growing_tone_is_not_settled():
    # 0.2 dB an envelope period, forever
    stage = Stage(growth_db=0.2)
    with pytest.raises(MeasurementError, match="not settled in 6 envelope periods"):
        hold_backoff(stage, P1DB_DBM, P1DB_DBM - 6.0 - GAIN_DB, 1.0, F1, F2, limits=Limits(periods=6))

    # slow enough to pass the stated bound
    stage = Stage(growth_db=0.02)
    result = hold_backoff(stage, P1DB_DBM, P1DB_DBM - 6.0 - GAIN_DB, 1.0, F1, F2, limits=Limits(periods=6))
    assert result.drift_db == pytest.approx(0.02, abs=0.005)


def test_moving_gate_is_not_settled():
    stage = Stage(gate_growth_v=0.01)
    with pytest.raises(MeasurementError, match="10.0 mV"):
        hold_backoff(stage, P1DB_DBM, P1DB_DBM - 6.0 - GAIN_DB, 1.0, F1, F2, limits=Limits(periods=4))


def test_slow_attack_waits():
    stage = Stage(tau=60 * NS, rest_db=-2.0)
    result = hold_backoff(stage, P1DB_DBM, P1DB_DBM - 6.0 - GAIN_DB, 1.0, F1, F2)
    assert result.settle > 100 * NS
    assert result.drift_db <= 0.05


class Broken(Stage):
    def __init__(self, fault):
        super().__init__()
        self.fault = fault

    def advance(self, stop):
        record = super().advance(stop)
        if self.fault == "missing":
            del record["v(gate)"]
        elif self.fault == "short":
            keep = record["time"] < stop - 10 * NS
            record = {name: values[keep] for name, values in record.items()}
        elif self.fault == "nan":
            record["output"][-5] = np.nan
        return record


@pytest.mark.parametrize("fault, message", [("missing", "lacks v\\(gate\\)"), ("short", "ends at"), ("nan", "NaN")])
def test_broken_record_fails(fault, message):
    with pytest.raises(MeasurementError, match=message):
        hold_backoff(Broken(fault), P1DB_DBM, P1DB_DBM - 6.0 - GAIN_DB, 1.0, F1, F2)


@pytest.mark.parametrize("text, error, message", [
    ("time v(out) v(gate)\n0 0.1 1.2\n1e-9 oops 1.2\n", MeasurementError, "non-numeric"),
    ("time v(out) v(gate)\n0 0.1 1.2\n1e-9 0.1\n", MeasurementError, "fields"),
    ("time v(out)\n0 0.1\n1e-9 0.2\n", MeasurementError, "lacks v\\(gate\\)"),
    ("", MeasurementError, "empty"),
    (None, FileNotFoundError, "does not exist"),
])
def test_garbled_or_missing_wrdata_fails(tmp_path, text, error, message):
    path = tmp_path / "two_tone.txt"
    if text is not None:
        path.write_text(text)

    class Garbled(Stage):
        def advance(self, stop):
            data = read_wrdata(path, ["v(out)", "v(gate)"])
            return {"time": data["time"], "output": data["v(out)"], "v(gate)": data["v(gate)"]}

    with pytest.raises(error, match=message):
        hold_backoff(Garbled(), P1DB_DBM, 0.0, 1.0, F1, F2)


def test_slope_outside_range_fails():
    with pytest.raises(MeasurementError, match="slope"):
        hold_backoff(Stage(), P1DB_DBM, 0.0, -1.0, F1, F2)


def test_large_error_is_corrected_before_settling():
    # a gate charged well above its level releases slowly while the drive is 1.5 dB too strong
    stage = Stage(expansion=0.5, tau=40 * NS, rest_db=3.0)
    target = P1DB_DBM - 6.0
    result = hold_backoff(stage, P1DB_DBM, target - GAIN_DB, 1.0, F1, F2)
    # settled to 0.05 dB only after about 250 ns
    assert stage.changes[1][0] - stage.start <= 150 * NS
    assert result.first_total_dbm - target > 1.5
    assert abs(result.total_dbm - target) <= 0.25
    assert result.drift_db <= 0.05
