"""The stepped-drive bench's per-level figures on a waveform with a known compression curve."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import stepped  # noqa: E402
from common import F0, pameas  # noqa: E402

LEVELS_DBM = [-20, -6, -4, -2, 0, 2, 4, 6, 8, 10, 12]
GAIN = 10 ** (10 / 20)
SATURATION = 3.6
SMOOTHNESS = 2.0


def limiter(amplitude):
    return amplitude / (1 + amplitude ** (2 * SMOOTHNESS)) ** (1 / (2 * SMOOTHNESS))


def exact_p1db_dbm():
    # 1 dB below the small-signal gain: x^(2p) = 10^(p/10) - 1, with x = G vin / vsat
    ratio = (10 ** (SMOOTHNESS / 10) - 1) ** (1 / (2 * SMOOTHNESS))
    return pameas.tone_power_dbm(0.5 * SATURATION * limiter(ratio), 50.0)


def write_waves(path, board_ma=40.0, swap=False, levels_dbm=LEVELS_DBM, cycles=stepped.CYCLES, gate_ramp=None):
    period = 1 / F0
    count = len(levels_dbm)
    ends = stepped.level_ends(count, cycles)
    stop = ends[-1] * period
    steps = np.random.default_rng(3).uniform(0.5, 1.5, ends[-1] * 72) * period / 70
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < stop], stop)
    level = np.minimum(np.searchsorted(ends * period, time, side="right"), count - 1)
    source = np.array([pameas.source_peak_for(p) for p in levels_dbm])[level]
    output = 0.5 * SATURATION * limiter(GAIN * source / SATURATION)
    phase = 2 * np.pi * F0 * time
    columns = {
        "vsource": source * np.sin(phase),
        "v(out)": output * np.sin(phase),
        "iboard": np.full_like(time, board_ma * 1e-3),
        "ibias": np.full_like(time, 1e-3),
        "v(vboard)": np.full_like(time, 1.5),
        "v(vbias)": np.full_like(time, 1.2),
        "v(xh.rfoutp)": 1.5 + (0.8 if swap else 0.6) * np.sin(phase),
        "v(xh.rfoutn)": 1.5 - (0.6 if swap else 0.8) * np.sin(phase),
        "v(xh.vss)": np.zeros_like(time),
        f"v({stepped.CORE}vcas0)": np.full_like(time, 2.0),
        f"v({stepped.CORE}vcas1)": np.full_like(time, 1.0),
        **({} if gate_ramp is None else {f"v({stepped.CORE}vcas{gate_ramp[0]})": 1.5 + gate_ramp[1] * time}),
        "v(xh.netp)": 1.5 + (0.8 if swap else 0.6) * np.sin(phase),
        "v(xh.netn)": 1.5 - (0.6 if swap else 0.8) * np.sin(phase),
        # 50 ma peak out of each pin, in phase with its own swing
        "i(v.xh.vpinp)": 0.05 * np.sin(phase),
        "i(v.xh.vpinn)": -0.05 * np.sin(phase),
    }
    # 0.1 v peak across each choke's loss, 0.2 v across each balun arm's
    for group, across in (("choke", 0.1), ("balun", 0.2)):
        for mid, far, _ in stepped.INDUCTORS[group]:
            columns.setdefault(f"v({far})", np.full_like(time, 1.0))
            columns[f"v({mid})"] = columns[f"v({far})"] + across * np.sin(phase)
    for name in stepped.GATES:
        columns[f"v({name})"] = 0.8 + 0.5 * np.sin(phase)
    # class a cascode sources dip to 0.3 v, class b to 0.15 v
    for name in stepped.DRAINS[:2]:
        columns[f"v({name})"] = 0.4 - 0.1 * np.sin(phase)
    for name in stepped.DRAINS[2:]:
        columns[f"v({name})"] = 0.25 - 0.1 * np.sin(phase)
    # the boost's nodes at rest, but for segment 0's switch gate at 0 v under a 2.6 v rectifier
    boost = {"xh.xdut.on0": 1.2, "xh.xdut.on1": 1.2}
    for segment in "01":
        boost.update({f"{stepped.CORE}vmir{segment}": 1.4, f"{stepped.CORE}xboost.gw{segment}": 1.0,
                      f"{stepped.CORE}xboost.x{segment}": 0.8, f"{stepped.CORE}xboost.sg{segment}": 1.6,
                      f"{stepped.CORE}xboost.pk{segment}": 1.6})
    boost.update({f"{stepped.CORE}xboost.sg0": 0.0, f"{stepped.CORE}xboost.pk0": 2.6})
    for name, value in boost.items():
        columns[f"v({name})"] = np.full_like(time, value)
    # segment 1's cascode sources reach 0.6 v
    for name in stepped.SOURCES["1"]:
        columns[f"v({name})"] = 0.5 - 0.1 * np.sin(phase)
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    np.savetxt(path, table, header=" ".join(names), comments="")
    return pameas.read_wrdata(path, stepped.REQUIRED)


def test_levels_give_the_drive_and_the_compression(tmp_path):
    table = stepped.levels(write_waves(tmp_path / "p1db.txt"))
    assert table["pin"] == pytest.approx(LEVELS_DBM, abs=0.01)
    assert table["pout"][0] - table["pin"][0] == pytest.approx(20 * np.log10(GAIN) + 10 * np.log10(2), abs=0.05)
    pin_1db, pout_1db = pameas.p1db(table["pin"], table["pout"])
    assert pout_1db == pytest.approx(exact_p1db_dbm(), abs=0.2)


def test_pae_uses_both_supplies(tmp_path):
    table = stepped.levels(write_waves(tmp_path / "p1db.txt", board_ma=40.0))
    pout_w = pameas.dbm_to_watts(table["pout"][-1])
    pin_w = pameas.dbm_to_watts(table["pin"][-1])
    expected = 100 * (pout_w - pin_w) / (1.5 * 40e-3 + 1.2 * 1e-3)
    assert table["pae"][-1] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("swap", [False, True])
def test_swings_and_device_voltages(tmp_path, swap):
    table = stepped.levels(write_waves(tmp_path / "p1db.txt", swap=swap))
    larger, smaller = ("swing_p", "swing_n") if swap else ("swing_n", "swing_p")
    assert table[larger] == pytest.approx(0.8, rel=0.01)
    assert table[smaller] == pytest.approx(0.6, rel=0.01)
    assert table["vgs"] == pytest.approx(1.3, abs=0.01)
    assert table["vgd"] == pytest.approx(1.15, abs=0.01)
    assert table["vcs_a"] == pytest.approx(0.3, abs=0.01)
    assert table["vcs_b"] == pytest.approx(0.15, abs=0.01)

    # each cascode against its own gate: segment 1's gate at 1.0 v under a 2.3 v crest
    assert table["vdg"] == pytest.approx(1.3, abs=0.01)
    assert table["vds"] == pytest.approx(0.6, abs=0.01)
    # the boost's switch: gate at 0 v, source on the rectified 2.6 v
    assert table["hv_gate"] == pytest.approx(2.6, abs=0.01)
    assert table["vcas"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_network_budget(tmp_path, swap):
    table = stepped.levels(write_waves(tmp_path / "p1db.txt", swap=swap))
    # 0.6 and 0.8 v peak with 50 ma in phase: 15 and 20 mw
    assert table["drain_mw"] == pytest.approx(35.0, rel=0.01)
    resistance = [2 * np.pi * F0 * henry / 10 for _, _, henry in stepped.INDUCTORS["choke"]]
    assert table["choke_mw"] == pytest.approx(1e3 * sum(0.01 / (2 * r) for r in resistance), rel=0.01)
    resistance = [2 * np.pi * F0 * henry / 10 for _, _, henry in stepped.INDUCTORS["balun"]]
    assert table["balun_mw"] == pytest.approx(1e3 * sum(0.04 / (2 * r) for r in resistance), rel=0.01)
    output = 0.5 * SATURATION * limiter(GAIN * pameas.source_peak_for(np.array(LEVELS_DBM)) / SATURATION)
    assert table["load_mw"] == pytest.approx(1e3 * output ** 2 / 100, rel=0.01)


def test_missing_probe_fails(tmp_path):
    path = tmp_path / "p1db.txt"
    write_waves(path)
    text = path.read_text().replace("v(xh.vss)", "v(xh.vdd)")
    path.write_text(text)
    with pytest.raises(Exception):
        pameas.read_wrdata(path, stepped.REQUIRED)


def test_shorter_drive_gives_the_same_compression(tmp_path):
    search = [-20, -4, -2, 0, 2, 4, 6, 8, 10, 12]
    waves = write_waves(tmp_path / "search.txt", levels_dbm=search, cycles=24)
    table = stepped.levels(waves, len(search), 24, 16)
    assert table["pin"] == pytest.approx(search, abs=0.01)
    assert pameas.p1db(table["pin"], table["pout"])[1] == pytest.approx(exact_p1db_dbm(), abs=0.2)


def test_levels_beyond_the_run_fail(tmp_path):
    waves = write_waves(tmp_path / "short.txt", levels_dbm=[-20, 0, 4], cycles=24)
    with pytest.raises(Exception):
        stepped.levels(waves, 4, 24, 16)


def test_uneven_levels(tmp_path):
    cycles = [34, 70, 50]
    waves = write_waves(tmp_path / "uneven.txt", levels_dbm=[-20, 0, 4], cycles=cycles)
    table = stepped.levels(waves, 3, cycles, 30)
    assert table["pin"] == pytest.approx([-20, 0, 4], abs=0.01)
    with pytest.raises(ValueError):
        stepped.levels(waves, 3, cycles[:2], 30)
    text = stepped.drive_pwl([-20, 0, 6], cycles)
    times = [float(v.rstrip("n")) for v in text[4:-1].split()][0::2]
    period_ns = 1e9 / F0
    assert times == pytest.approx([0, 34 * period_ns, 36 * period_ns, 104 * period_ns, 106 * period_ns,
                                   154 * period_ns], rel=1e-4)


def test_drive_pwl_holds_each_level():
    text = stepped.drive_pwl([-20, 0, 6], 24)
    values = [float(v.rstrip("n")) for v in text[4:-1].split()]
    times, peaks = values[0::2], values[1::2]
    period_ns = 1e9 / F0
    assert times == pytest.approx([0, 24 * period_ns, 26 * period_ns, 48 * period_ns, 50 * period_ns,
                                   72 * period_ns], rel=1e-4)
    expected = [pameas.source_peak_for(p) for p in (-20, -20, 0, 0, 6, 6)]
    assert peaks == pytest.approx(expected, rel=1e-4)
    # 0 dBm available from the 100 ohm differential source, as in the stepped-drive deck
    assert peaks[2] == pytest.approx(0.89443, rel=1e-4)


def test_cascode_gate_source_counts(tmp_path):
    path = tmp_path / "p1db.txt"
    write_waves(path)
    data = pameas.read_wrdata(path, stepped.REQUIRED)
    # with the boost at rest, segment 0's gate at 2.0 v over a class b source at 0.15 v is the peak
    data = dict(data)
    data[f"v({stepped.CORE}xboost.sg0)"] = data[f"v({stepped.CORE}xboost.pk0)"] = np.full_like(data["time"], 1.6)
    table = stepped.levels(data)
    assert table["hv_gate"] == pytest.approx(1.85, abs=0.01)


@pytest.mark.parametrize("segment", "01")
def test_cascode_gate_drift(tmp_path, segment):
    # 1 mV a ns on one segment's gate, steady on the other: 20 cycles apart the thirds' means differ by 8.2 mV
    table = stepped.levels(write_waves(tmp_path / "p1db.txt", gate_ramp=(segment, 1e6)))
    assert table["vcas_drift"] == pytest.approx(np.full(len(LEVELS_DBM), 1e6 * 20 / F0), rel=0.01)
    steady = stepped.levels(write_waves(tmp_path / "steady.txt"))
    assert steady["vcas_drift"] == pytest.approx(np.zeros(len(LEVELS_DBM)), abs=1e-9)


def test_decks_follow_the_schedule():
    drive = (Path(stepped.ROOT) / "benches" / "stepped_drive.spice").read_text()
    assert "vamp amp 0 " + stepped.drive_pwl(stepped.LEVELS_DBM, stepped.CYCLES) + "\n" in drive
    stop = f"tran 6.4p {sum(stepped.CYCLES) / F0 * 1e9:.6g}n 0 6.4p"
    for span in ("high", "low"):
        assert stop in (Path(stepped.ROOT) / "benches" / f"p1db_{span}.sp").read_text().splitlines()
