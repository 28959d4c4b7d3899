"""Datasheet plots and their captions from sign-off run folders, the first taking precedence."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import stepped  # noqa: E402
from common import pameas  # noqa: E402
from results import CORNERS, Run, RunError, netlist_of, run_names, spec_rows, worst  # noqa: E402

COLORS = {"tt": "tab:blue", "slow_hot": "tab:red", "slow_cold": "tab:purple", "fast_hot": "tab:orange",
          "fast_cold": "tab:green"}


def shown_corners(runs):
    """tt and the corner of the least high range P1dB."""
    (row,) = [spec for spec in spec_rows() if spec["name"] == "p1db_high"]
    samples = [(where, value) for run in runs for name, where, value in run.samples
               if name == "p1db_high" and where in CORNERS]
    if not samples:
        raise RunError("no run has the p1db_high row")
    corner = worst(row, samples)[0]
    return ["tt"] if corner == "tt" else ["tt", corner]


def find(runs, bench, corner, name):
    """The file of a bench at a corner from the first run that ran it there."""
    for run in runs:
        folder = run.folder / "spec" / bench / corner
        if folder.is_dir():
            path = folder / name
            if not path.is_file():
                raise RunError(f"{path} is missing")
            return path, run
    raise RunError(f"no run has {bench} at {corner}")


def listed(words):
    return " and ".join(words) if len(words) < 3 else ", ".join(words[:-1]) + " and " + words[-1]


def names(sources):
    return listed(run_names(run for _, run in sources))


def marking(sources):
    kinds = sorted({netlist_of(path.parent / "cells.spice") for path, _ in sources})
    return " and ".join(kinds)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=72)
    plt.close(figure)


def compression(runs, shown, output):
    figure, axes = plt.subplots(1, 3, figsize=(9, 2.8))
    sources = []
    for corner in shown:
        path, run = find(runs, "p1db_high", corner, "p1db.txt")
        sources.append((path, run))
        table = stepped.levels(pameas.read_wrdata(path, stepped.REQUIRED))
        for axis, values in zip(axes, (table["pout"], table["pout"] - table["pin"], table["pae"])):
            axis.plot(table["pin"], values, "o-", markersize=3, color=COLORS[corner], label=corner)
    for axis, label in zip(axes, ("output power (dBm)", "gain (dB)", "PAE (%)")):
        axis.set_xlabel("available input power (dBm)")
        axis.set_ylabel(label)
        axis.grid(True)
    axes[0].legend(fontsize=8)
    save(figure, output)
    return (f"Output power, gain and PAE against the available input power, high range at "
            f"{listed(shown)}, {marking(sources)}, from the p1db_high bench of the {names(sources)}.")


def gain_frequency(runs, shown, output):
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.6))
    sources = []
    for corner in shown:
        path, run = find(runs, "gain_high", corner, "gain.txt")
        sources.append((path, run))
        data = pameas.read_wrdata(path, ["vsource", "vinput", "iinput", "v(out)"])
        frequency = data["frequency"] / 1e9
        gain = pameas.tone_power_dbm(np.abs(data["v(out)"]), 50.0) - pameas.available_power_dbm(np.abs(data["vsource"]))
        impedance = data["vinput"] / data["iinput"]
        s11 = 20 * np.log10(np.abs((impedance - 100.0) / (impedance + 100.0)))
        axes[0].plot(frequency, gain, "o-", markersize=3, color=COLORS[corner], label=corner)
        axes[1].plot(frequency, s11, "o-", markersize=3, color=COLORS[corner], label=corner)
    for axis, label in zip(axes, ("power gain (dB)", "input S11 (dB)")):
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(True)
    axes[0].legend(fontsize=8)
    low, high = frequency.min(), frequency.max()
    save(figure, output)
    return (f"Small-signal power gain and input S11 from {low:.2f} to {high:.2f} GHz, high range at "
            f"{listed(shown)}, {marking(sources)}, from the gain_high bench of the {names(sources)}.")


def read_sweep(path, levels):
    """Columns of the model's sweep: its first row is the model at rest, the others follow the stage's levels."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise RunError(f"{path} is empty")
    for name in ("source_v", "pout_dbm", "beyond_table"):
        if name not in rows[0]:
            raise RunError(f"{path} has no column {name}")
    if len(rows) - 2 != levels:
        raise RunError(f"{path} has {len(rows) - 2} levels against the stage's {levels}")
    try:
        if any(len(row) != len(rows[0]) for row in rows[1:]):
            raise ValueError
        return {name: np.array([float(row[index]) for row in rows[1:]]) for index, name in enumerate(rows[0])}
    except ValueError:
        raise RunError(f"{path} has a garbled row") from None


def model_agreement(runs, output):
    figure, (axis, difference) = plt.subplots(1, 2, figsize=(8, 2.9))
    sources, shown = [], []
    for corner in CORNERS:
        try:
            path, run = find(runs, "model", corner, "p1db_high.txt")
        except RunError as error:
            if str(error).startswith("no run"):
                continue
            raise
        sources.append((path, run))
        shown.append(corner)
        stage = stepped.levels(pameas.read_wrdata(path, stepped.REQUIRED), len(stepped.SEARCH_DBM),
                               stepped.SEARCH_CYCLES, stepped.SEARCH_MEASURED)
        columns = read_sweep(path.parent / "model_sweep_high.txt", len(stage["pin"]))
        reach = columns["beyond_table"][1:] == 0
        color = COLORS[corner]
        axis.plot(stage["pin"], stage["pout"], "o", markersize=4, color=color, label=f"{corner}, stage")
        axis.plot(stage["pin"][reach], columns["pout_dbm"][1:][reach], "-", color=color, label=f"{corner}, model")
        difference.plot(stage["pin"][reach], columns["pout_dbm"][1:][reach] - stage["pout"][reach], "o-", markersize=3,
                   color=color, label=corner)
    if not shown:
        raise RunError("no run has the model bench")
    axis.set_ylabel("output power (dBm)")
    difference.set_ylabel("model less stage (dB)")
    for each in (axis, difference):
        each.set_xlabel("available input power (dBm)")
        each.grid(True)
    axis.legend(fontsize=7)
    save(figure, output)
    return (f"Output power against the available input power, high range, of the stage (points, "
            f"{marking(sources)}) and of the model (lines), and their difference, at {listed(shown)}, from "
            f"the model bench of the {names(sources)}.")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="run folders (build/signoff/pa), the first taking precedence")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    args = parser.parse_args()
    doc = Path(args.doc)
    try:
        runs = [Run(folder) for folder in args.runs]
        shown = shown_corners(runs)
        captions = {
            "compression": compression(runs, shown, doc / "compression.png"),
            "gain frequency": gain_frequency(runs, shown, doc / "gain_frequency.png"),
            "model agreement": model_agreement(runs, doc / "model_agreement.png"),
            "layout": f"pa_core as drawn, rendered from the GDS that the {runs[0].name} judged.",
        }
    except (RunError, pameas.MeasurementError, FileNotFoundError) as error:
        raise SystemExit(f"plots: {error}")
    lines = [f".. generated by doc/plots.py from {', '.join(run_names(runs))}; do not edit", ""]
    lines += [f".. |{name} caption| replace:: {text}" for name, text in captions.items()]
    (doc / "plots.rst").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
