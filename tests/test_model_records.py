"""The OFDM record's testbench on a hand-written table whose AM-AM and AM-PM are known."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import records  # noqa: E402

BENCH = [records.MODEL, records.ROOT / "model" / "ofdm_tb.sv"]

# one segment's fundamental against the input amplitude, flat in the drain amplitude
INPUT = [0.0, 1.0, 10.0]
CURRENT = [0.0, 0.02, 0.1 + 0.05j]


def expected(source):
    """Two segments into 50 ohm through unit networks, inverted at the drains."""
    amplitude = np.abs(source)
    current = np.interp(amplitude, INPUT, np.real(CURRENT)) + 1j * np.interp(amplitude, INPUT, np.imag(CURRENT))
    return -2 * 50 * current * np.exp(1j * np.angle(source))


def run(cases, folder, samples, points=4):
    path = folder / "samples.txt"
    path.write_text(samples)
    lines = records.icarus("ofdm", "ofdm_tb", BENCH, folder, "ofdm done",
                           [f"+table={cases / 'model_table_known.txt'}", f"+samples={path}", f"+out={folder / 'out.dat'}",
                            f"+curve={folder / 'curve.dat'}", "+range=high", f"+points={points}"])
    return lines, records.pameas.read_wrdata(folder / "out.dat", ["load_re", "load_im", "beyond_table"])


def test_known_transfer(cases, tmp_path):
    # amplitudes on the curve's grid, so the answer is exact
    source = np.array([0.5 * np.exp(0.3j), 1.0 * np.exp(-1.0j), 2.0 * np.exp(2.0j), 1.5 * np.exp(-3.0j)])
    lines, data = run(cases, tmp_path, "".join(f"{abs(v)} {np.angle(v)}\n" for v in source))
    load = data["load_re"] + 1j * data["load_im"]

    np.testing.assert_allclose(load, expected(source), rtol=1e-6)
    assert records.read_count(lines, "samples") == 4
    assert records.read_count(lines, "beyond_table") == 0
    curve = records.pameas.read_wrdata(tmp_path / "curve.dat", ["gain_db", "phase_deg"])
    # 1 V at the load from 0.5 V at the source
    assert curve["gain_db"][0] == pytest.approx(10 * np.log10((1 / 100) / (0.25 / 800)), abs=1e-6)
    wrapped = (curve["phase_deg"][-1] - np.degrees(np.angle(expected(np.array([2.0]))[0])) + 180) % 360 - 180
    assert wrapped == pytest.approx(0, abs=1e-4)


def test_between_grid_points(cases, tmp_path):
    source = np.array([0.3 * np.exp(1j), 1.7 * np.exp(-2j), 2.0])
    _, data = run(cases, tmp_path, "".join(f"{abs(v)} {np.angle(v)}\n" for v in source), points=25)
    load = data["load_re"] + 1j * data["load_im"]
    np.testing.assert_allclose(load, expected(source), rtol=5e-3)


@pytest.mark.parametrize("samples, message", [("", "no samples"), ("0.5 0.1\n-0.2 0\n", "negative"), ("0 0\n0 1\n", "zero")])
def test_bad_samples_fail(cases, tmp_path, samples, message):
    with pytest.raises(records.RecordError, match="end marker"):
        run(cases, tmp_path, samples)
    assert message in (tmp_path / "ofdm.log").read_text()


def test_missing_table_fails(tmp_path):
    with pytest.raises(records.RecordError, match="end marker"):
        run(tmp_path, tmp_path, "1 0\n")


def test_garbled_count_fails():
    with pytest.raises(records.RecordError):
        records.read_count(["samples = 4", "samples = 5"], "samples")
    with pytest.raises(records.RecordError):
        records.read_count(["samples = four"], "samples")
    with pytest.raises(records.RecordError):
        records.read_count([], "samples")
