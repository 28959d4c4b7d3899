"""Icarus runs of pa_ctrl: the reset test on its RTL and its sg13g2 cells, and its RTL driving the envelope model."""
import os
import subprocess
import sys
from pathlib import Path

from common import ROOT, report
from decks import SimulationError, icarus, prepare, read_count
from model import build_table

RTL = ROOT / "rtl" / "pa_ctrl.sv"
NETLIST = "build/syn/pa_ctrl.v"
RESET_BENCH = ROOT / "rtl" / "tb" / "pa_ctrl_reset_tb.sv"
RESET_END = "reset test finished"
MODEL = ROOT / "model" / "gwalior_duo.sv"
MODEL_BENCH = ROOT / "rtl" / "tb" / "pa_ctrl_model_tb.sv"
MODEL_END = "model bench finished"

# a coarse table is enough, as the bench judges the small-signal gain and the currents
INPUT_GRID = [0, 0.1, 0.3, 0.6]
DRAIN_GRID = [0, 0.4, 0.8]
SIGNOFF_SETTINGS = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD_BIAS"]


def run_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def cell_models():
    if "PDK_ROOT" not in os.environ:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]


def gate_netlist(folder):
    """The synthesised netlist that the analog benches also simulate, rebuilt if the RTL moved."""
    with open(folder / "synthesis.log", "w") as log:
        result = subprocess.run(["make", "--no-print-directory", NETLIST.replace(".v", ".json")],
                                cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"synthesis failed (exit {result.returncode}), see {folder / 'synthesis.log'}")
    return ROOT / NETLIST


def reset_test(folder):
    """Unknown or floating outputs from power-up on, over the RTL and the cells."""
    views = {"rtl": [RTL], "cells": [gate_netlist(folder), *cell_models()]}
    unknown = 0
    for view, sources in views.items():
        lines = icarus(f"reset_{view}", "pa_ctrl_reset_tb", [RESET_BENCH, *sources], folder, RESET_END)
        samples = read_count(lines, "samples")
        if samples == 0:
            raise SimulationError(f"reset test on the {view} took no samples")
        count = read_count(lines, "unknown_outputs")
        print(f"reset test, {view}: {count} of {samples} samples unknown")
        unknown += count
    return unknown


def bench_failures(lines):
    """Failed checks of a finished model bench, which must have checked something."""
    checks = read_count(lines, "checks")
    if checks == 0:
        raise SimulationError("the model bench made no checks")
    failures = read_count(lines, "failures")
    for line in lines:
        if line.startswith(("failed", "model,")):
            print(line)
    print(f"model bench: {failures} of {checks} checks failed")
    return failures


def model_test(folder):
    """The RTL driving the envelope model, with a table swept at the bench's corner."""
    missing = [name for name in SIGNOFF_SETTINGS if name not in os.environ]
    if missing:
        raise SimulationError(f"the model bench runs under signoff sim, and {', '.join(missing)} is not set")
    prepare(folder)
    table = build_table(folder, INPUT_GRID, DRAIN_GRID)
    lines = icarus("model_bench", "pa_ctrl_model_tb", [MODEL_BENCH, RTL, MODEL], folder, MODEL_END,
                   [f"+table={table}"])
    return bench_failures(lines)


def main():
    folder = run_folder()
    try:
        unknown = reset_test(folder)
        failures = model_test(folder)
    except SimulationError as error:
        sys.exit(str(error))
    report("unknown_outputs", unknown)
    report("failures", failures)


if __name__ == "__main__":
    main()
