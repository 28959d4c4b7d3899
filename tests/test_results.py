"""The datasheet's reading of sign-off runs."""
import importlib.util
import shutil
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "results.py"
spec = importlib.util.spec_from_file_location("datasheet_results", SCRIPT)
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

P1DB = {"name": "p1db_high", "figure": "p1db_high.p1db_dbm", "min": 12, "unit": "dBm", "about": "P1dB", "locked": True}
IQ_MAX = {"name": "iq_mismatch_max", "figure": "iq.iq_ma", "max": 19.8, "unit": "mA", "about": "Iq", "locked": True}
IQ_WINDOW = {"name": "iq_typical", "figure": "iq.iq_ma", "min": 13.5, "max": 16.5, "unit": "mA", "about": "Iq",
             "locked": True}


def make_run(tmp_path, cases, values):
    """A run folder with its values.csv and extracted cells for every bench and place of the case."""
    spec_folder = tmp_path / "pa" / "spec"
    spec_folder.mkdir(parents=True)
    shutil.copy(cases / values, spec_folder / "values.csv")
    for bench in ("p1db_high", "iq"):
        for place in ("tt", "slow_hot", "fast_cold", "tt_sample_3", "tt_sample_18"):
            (spec_folder / bench / place).mkdir(parents=True)
            shutil.copy(cases / "cells_extracted.spice", spec_folder / bench / place / "cells.spice")
    return results.Run(tmp_path / "pa", name="test run")


@pytest.mark.parametrize("values", ["values_worst_first.csv", "values_worst_last.csv"])
def test_worst_in_either_order(tmp_path, cases, values):
    run = make_run(tmp_path, cases, values)
    judged = {result["spec"]["name"]: result for result in results.judge([P1DB, IQ_MAX], [run], {})}
    assert judged["p1db_high"]["where"] == "slow_hot"
    assert judged["p1db_high"]["worst"] == pytest.approx(10.9357)
    assert judged["p1db_high"]["typical"] == pytest.approx(14.7777)
    assert judged["p1db_high"]["status"] == "unmet"
    (pending,) = results.judge([P1DB], [run], {"pa:spec:p1db_high": "three attempts recorded"})
    assert pending["status"] == "unmet, pending"
    assert judged["p1db_high"]["netlist"] == "extracted"
    assert judged["iq_mismatch_max"]["where"] == "tt sample 18"
    assert judged["iq_mismatch_max"]["status"] == "met"


def test_window_row_takes_the_nearer_bound():
    samples = [("tt", 16.45), ("fast_hot", 13.6), ("slow_cold", 15.0)]
    assert results.worst(IQ_WINDOW, samples) == ("tt", 16.45)
    assert results.worst(IQ_WINDOW, samples[::-1]) == ("tt", 16.45)
    assert results.worst(IQ_WINDOW, [("tt", 12.0), ("fast_hot", 17.0)]) == ("tt", 12.0)


def test_tie_goes_to_the_earlier_corner():
    assert results.worst(P1DB, [("fast_cold", 11.0), ("tt", 11.0)]) == ("tt", 11.0)


def test_missing_row_is_not_run(tmp_path, cases):
    run = make_run(tmp_path, cases, "values_worst_first.csv")
    other = dict(P1DB, name="p1db_low", figure="p1db_low.p1db_dbm", min=4)
    (result,) = results.judge([other], [run], {"pa:spec:p1db_low": "not drawn yet"})
    assert result["status"] == "not run"
    assert result["reason"] == "not drawn yet"


def test_first_run_takes_precedence(tmp_path, cases):
    first = make_run(tmp_path / "first", cases, "values_worst_first.csv")
    second = make_run(tmp_path / "second", cases, "values_worst_last.csv")
    second.samples = [("p1db_high", "slow_hot", 13.0), ("p1db_high", "slow_cold", 12.5)]
    (result,) = results.judge([P1DB], [first, second], {})
    places = {where: (value, run) for where, value, run in result["samples"]}
    assert places["slow_hot"] == (pytest.approx(10.9357), first)
    assert places["slow_cold"] == (12.5, second)


@pytest.mark.parametrize("case, message", [
    ("values_no_value.csv", "no column value"),
    ("values_garbled.csv", "is not a number"),
    ("empty.txt", "no column row"),
    ("values_absent.csv", "is missing"),
])
def test_bad_values_fail(cases, case, message):
    with pytest.raises(results.RunError, match=message):
        results.read_values(cases / case)


def test_netlist_marks(cases):
    assert results.netlist_of(cases / "cells_extracted.spice") == "extracted"
    # a mark after the first subcircuit belongs to no cell header
    assert results.netlist_of(cases / "cells_schematic.spice") == "schematic"
    with pytest.raises(results.RunError, match="is missing"):
        results.netlist_of(cases / "cells_absent.spice")


def test_model_and_logic_marks(tmp_path, cases):
    run = make_run(tmp_path, cases, "values_worst_first.csv")
    assert results.netlist({"figure": "model.p1db_error_db"}, run, "tt") == "model"
    assert results.netlist({"figure": "logic.failures"}, run, "tt") == "model"
    assert results.netlist({"figure": "logic.unknown_outputs"}, run, "tt") == "schematic"
    assert results.netlist({"figure": "flow.setup_slack_ns"}, run, "tt") == "extracted"


def test_place_folders():
    assert results.folder_of("tt") == "tt"
    assert results.folder_of("tt sample 18") == "tt_sample_18"
    assert results.folder_of("fast_cold package=2") == "fast_cold_package_2"


def test_pending_reasons(cases):
    pending = results.read_pending(cases / "pending_rows.txt")
    assert results.pending_reason(pending, "pa", "p1db_high").startswith("best 10.94 dBm")
    assert results.pending_reason(pending, "pa", "cs_drain_b_low") == "the cascode source falls below the knee"
    assert results.pending_reason(pending, "pa", "gain_high") is None
    assert results.pending_reason(pending, "core", "p1db_high") is None


def test_printed_model_figures(tmp_path, cases):
    run = make_run(tmp_path, cases, "values_worst_first.csv")
    folder = run.folder / "spec" / "model" / "slow_hot"
    folder.mkdir(parents=True)
    shutil.copy(cases / "model_command.log", folder / "command.log")
    figures = results.model_figures([run])
    assert list(figures) == ["slow_hot"]
    assert figures["slow_hot"]["p1db_error_db"] == pytest.approx(0.12683)
    assert figures["slow_hot"]["stage_p1db_dbm"] == pytest.approx(10.8701)


@pytest.mark.parametrize("log, message", [
    (None, "is missing"),
    ("model_command_cut.log", "does not print model_p1db_dbm"),
])
def test_unfinished_model_folder_fails(tmp_path, cases, log, message):
    run = make_run(tmp_path, cases, "values_worst_first.csv")
    folder = run.folder / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    if log:
        shutil.copy(cases / log, folder / "command.log")
    with pytest.raises(results.RunError, match=message):
        results.model_figures([run])


def test_limits_text():
    assert results.limit_text(P1DB) == "at least 12 dBm"
    assert results.limit_text(IQ_WINDOW) == "13.5 to 16.5 mA"
    assert results.limit_text(dict(IQ_MAX, stretch=True)) == "at most 19.8 mA, stretch"


def test_every_row_of_the_configuration():
    rows = results.spec_rows()
    names = [row["name"] for row in rows]
    assert "p1db_high" in names and "model_p1db" in names and "cs_drain_b_low" in names
    assert len(names) == len(set(names))
    assert all("min" in row or "max" in row for row in rows)


def test_readme_needs_its_block(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# title\n")
    with pytest.raises(results.RunError, match="no generated results block"):
        results.update_readme(readme, ["table"])
    readme.write_text(f"before\n{results.README_BEGIN} -->\nold\n{results.README_END}\nafter\n")
    assert results.update_readme(readme, ["new"]) == "before\nnew\nafter\n"


def load_plots():
    path = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
    loader = importlib.util.spec_from_file_location("datasheet_plots", path)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def test_model_sweep(cases):
    columns = load_plots().read_sweep(cases / "model_sweep.txt", 10)
    assert columns["pout_dbm"][1] == pytest.approx(-12.175554)
    assert columns["pout_dbm"][-1] == pytest.approx(12.761088)
    assert not columns["beyond_table"].any()


@pytest.mark.parametrize("case, levels, message", [
    ("model_sweep.txt", 9, "10 levels against the stage's 9"),
    ("model_sweep_short.txt", 10, "1 levels"),
    ("model_sweep_garbled.txt", 10, "garbled row"),
    ("model_sweep_no_reach.txt", 10, "no column beyond_table"),
    ("empty.txt", 10, "is empty"),
    ("model_sweep_absent.txt", 10, "is missing"),
])
def test_bad_model_sweep_fails(cases, case, levels, message):
    plots = load_plots()
    with pytest.raises(plots.RunError, match=message):
        plots.read_sweep(cases / case, levels)
