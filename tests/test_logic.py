"""The logic bench's reading of Icarus runs: counts, end marker and failed builds."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic  # noqa: E402

END = logic.RESET_END


def run(cases, tmp_path, name):
    return logic.icarus(name, name, [cases / f"{name}.sv"], tmp_path, END)


def test_counts_before_the_end_marker(cases, tmp_path):
    lines = run(cases, tmp_path, "tb_finished")
    assert logic.read_count(lines, "samples") == 4
    assert logic.read_count(lines, "unknown_outputs") == 2


def test_missing_end_marker_fails(cases, tmp_path):
    with pytest.raises(logic.SimulationError, match="end marker"):
        run(cases, tmp_path, "tb_stops_early")


def test_failed_build_fails(cases, tmp_path):
    with pytest.raises(logic.SimulationError, match="iverilog failed"):
        run(cases, tmp_path, "tb_broken")


@pytest.mark.parametrize("lines", [
    [],
    ["unknown_outputs = "],
    ["unknown_outputs = 1.5"],
    ["unknown_outputs = -1"],
    ["unknown_outputs = 0", "unknown_outputs = 0"],
])
def test_missing_or_garbled_count_fails(lines):
    with pytest.raises(logic.SimulationError):
        logic.read_count(lines, "unknown_outputs")


def run_model_case(cases, tmp_path, name):
    return logic.icarus(name, name, [cases / f"{name}.sv"], tmp_path, logic.MODEL_END)


def test_model_bench_count_before_the_end_marker(cases, tmp_path):
    lines = run_model_case(cases, tmp_path, "model_tb_finished")
    assert logic.bench_failures(lines) == 3


@pytest.mark.parametrize("name, message", [
    ("model_tb_stops_early", "vvp failed|end marker"),
    ("model_tb_garbled", "cannot read"),
    ("model_tb_no_checks", "no checks"),
])
def test_model_bench_early_stop_or_garbled_count_fails(cases, tmp_path, name, message):
    with pytest.raises(logic.SimulationError, match=message):
        logic.bench_failures(run_model_case(cases, tmp_path, name))


def test_model_bench_needs_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(logic.SimulationError, match="SIGNOFF_NETLIST"):
        logic.model_test(tmp_path)


# 20 mS a segment into 27 ohm: 9.699 dB and 15.6 mA with both segments, 3.679 dB and 7.8 mA with one
@pytest.mark.parametrize("decode, high, failing", [
    ("EN & RANGE", "9.699 dB, 15.600 mA", False),
    ("EN & ~RANGE", "3.679 dB, 7.800 mA", True),
])
def test_model_bench_on_a_linear_table(cases, tmp_path, decode, high, failing):
    rtl = tmp_path / "pa_ctrl.sv"
    rtl.write_text(logic.RTL.read_text().replace("EN & RANGE", decode))
    lines = logic.icarus("linear", "pa_ctrl_model_tb", [logic.MODEL_BENCH, rtl, logic.MODEL], tmp_path,
                         logic.MODEL_END, [f"+table={cases / 'model_table_linear.txt'}"])
    assert f"model, high range: {high} at -15.0 dBm available" in lines
    assert (logic.bench_failures(lines) > 0) == failing
