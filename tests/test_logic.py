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
