"""The model bench's segment tables, read back from waveforms with known phasors."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model  # noqa: E402
from common import F0  # noqa: E402

INPUTS = [0.0, 0.5, 1.0]
DRAINS = [0.0, 0.6]
VDD = 1.5
PHASE = 2.3
GAIN_A = 0.02 * np.exp(-0.4j)
GAIN_B = 0.05 * np.exp(-0.1j)
FEED = 0.003j
REST_A = 0.004 * np.exp(1.2j)
NAMES = ["vin", "vdrain", "iin", "ia", "ib", "idc", "ivdd", "ivddb"]


def point_values(a, d):
    """Phasors against the input of each point: the class b current grows with the square of the drive."""
    vdrain = d * VDD * np.exp(1j * PHASE)
    return {"vin": a, "vdrain": vdrain, "iin": FEED * a, "ia": GAIN_A * a + REST_A * vdrain,
            "ib": GAIN_B * a * a, "idc": 0.007 + 0.01 * a * a, "ivdd": 2e-4, "ivddb": 3e-4}


def write_fixture(path, hold=True):
    period = 1 / F0
    points = model.schedule(INPUTS, DRAINS)
    time = np.arange(0, (points[-1][2] + 1) * 64) * period / 64
    columns = {name: np.zeros_like(time) for name in NAMES}
    for i, k, end in reversed(points):
        # each point holds up to its own end, as the bench's drive does, the first of a drain level from its settling
        begin = end - model.POINT_CYCLES - (model.SETTLE_CYCLES if i == 0 else 0)
        inside = (time >= begin * period) & (time <= end * period * (1 + 1e-12))
        a, d = INPUTS[i], DRAINS[k]
        values = point_values(a, d if hold or (i, k) != (1, 1) else 0.9 * d)
        for name in NAMES:
            phasor = values[name]
            if name in ("idc", "ivdd", "ivddb"):
                columns[name][inside] = phasor
            else:
                # phasors refer to the input, sin(2 pi f0 t), which is -j as a cosine phasor
                phasor = phasor * model.REFERENCE
                columns[name][inside] = np.abs(phasor) * np.cos(2 * np.pi * F0 * time[inside] + np.angle(phasor))
    rows = [" ".join(["time"] + NAMES)]
    rows += [" ".join(f"{value:.12e}" for value in [t] + [columns[name][i] for name in NAMES]) for i, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def test_tables_give_the_known_phasors(tmp_path):
    write_fixture(tmp_path / "fixture.txt")
    tables = model.tables(tmp_path, VDD, INPUTS, DRAINS)
    for i, a in enumerate(INPUTS):
        for k, d in enumerate(DRAINS):
            expected = point_values(a, d)
            for name in ("ia", "ib", "iin"):
                assert tables[name][i, k] == pytest.approx(expected[name], abs=2e-6)
            assert tables["idc"][i, k] == pytest.approx(expected["idc"], rel=1e-6)


def test_table_keeps_only_what_the_drive_adds(tmp_path):
    write_fixture(tmp_path / "fixture.txt")
    tables = model.tables(tmp_path, VDD, INPUTS, DRAINS)
    net = {"zsource": 40 + 10j, "r_dc": 1.0, "vthevenin": 0.5 - 0.5j}
    for span in ("low", "high"):
        net[f"yin_{span}"] = 0.006j
        net[f"zload_{span}"] = 50 - 8j
        net[f"hout_{span}"] = -0.78j
    net["yseg_in"] = FEED
    path = tmp_path / "table.txt"
    model.write_table(path, tables, net, VDD, 1.2, INPUTS, DRAINS)
    numbers = path.read_text().split()
    size = len(INPUTS) * len(DRAINS)
    start = 2 + len(INPUTS) + len(DRAINS)
    out_a = np.array(numbers[start:start + size], dtype=float) + 1j * np.array(numbers[start + size:start + 2 * size], dtype=float)
    # the drain's linear admittance at rest is taken out, the transconductance stays
    assert out_a.reshape(len(INPUTS), len(DRAINS))[2, 1] == pytest.approx(GAIN_A * 1.0, abs=2e-6)
    assert out_a.reshape(len(INPUTS), len(DRAINS))[0, 1] == pytest.approx(0, abs=2e-6)


def test_a_point_not_held_fails(tmp_path):
    write_fixture(tmp_path / "fixture.txt", hold=False)
    with pytest.raises(SystemExit, match="was not held"):
        model.tables(tmp_path, VDD, INPUTS, DRAINS)


def test_a_missing_fixture_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model.tables(tmp_path, VDD, INPUTS, DRAINS)


def test_drain_levels_only_rise():
    points = model.schedule(model.INPUT_GRID, model.DRAIN_GRID)
    drains = [k for _, k, _ in points]
    assert drains == sorted(drains)
    assert len(points) == len(model.INPUT_GRID) * len(model.DRAIN_GRID)
    assert {(i, k) for i, k, _ in points} == {(i, k) for i in range(len(model.INPUT_GRID)) for k in range(len(model.DRAIN_GRID))}
    # every drain level settles before its first point
    ends = [end for _, _, end in points]
    gaps = np.diff([0] + ends)
    assert list(gaps[::len(model.INPUT_GRID)]) == [model.SETTLE_CYCLES + model.POINT_CYCLES] * len(model.DRAIN_GRID)


def test_vdd_current_of_the_drive_joins_the_dc_table(tmp_path):
    write_fixture(tmp_path / "fixture.txt")
    tables = model.tables(tmp_path, VDD, INPUTS, DRAINS)
    # the clamp returns 1 ma to VDD at the larger drain swing
    tables["ivdd"] = tables["ivdd"] - 1e-3 * (np.array(DRAINS) > 0)
    net = {"zsource": 40 + 10j, "r_dc": 1.0, "vthevenin": 0.5 - 0.5j, "yseg_in": FEED}
    for span in ("low", "high"):
        net[f"yin_{span}"] = 0.006j
        net[f"zload_{span}"] = 50 - 8j
        net[f"hout_{span}"] = -0.78j
    path = tmp_path / "table.txt"
    model.write_table(path, tables, net, VDD, 1.2, INPUTS, DRAINS)
    lines = path.read_text().splitlines()
    size = len(INPUTS)
    dc = np.array([[float(value) for value in line.split()] for line in lines[3 + 6 * size:3 + 7 * size]])
    expected = np.array([[point_values(a, d)["idc"] - (1e-3 if d > 0 else 0.0) for d in DRAINS] for a in INPUTS])
    assert dc == pytest.approx(expected, abs=1e-9)
    bias = lines[3 + 7 * size].split()
    assert float(bias[5]) == pytest.approx(2e-4) and float(bias[6]) == pytest.approx(3e-4)
