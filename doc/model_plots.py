"""Plots of the model records in build/records: make model_records."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "build" / "records"
sys.path.insert(0, str(ROOT))

import pameas  # noqa: E402


def read(corner, name):
    path = RECORDS / corner / name
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make model_records first")
    return pameas.read_wrdata(path)


def backoff(output):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), sharey=True)
    for axis, corner in zip(axes, ("tt", "slow_hot")):
        for span, colour in (("high", "C0"), ("low", "C1")):
            data = read(corner, f"backoff_{span}_record.dat")
            inside = data["beyond_table"] == 0
            axis.plot(data["pout_dbm"][inside], data["pae_pct"][inside], "o-", color=colour, markersize=3,
                      label=f"{span} range")
            axis.plot(data["pout_dbm"][~inside], data["pae_pct"][~inside], "o", color=colour, markersize=3,
                      fillstyle="none", label=f"{span}, beyond the table")
        axis.set_title(f"model, {corner}", fontsize=9)
        axis.set_xlabel("output power (dBm)")
        axis.grid(True)
    axes[0].set_ylabel("PAE (%)")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def spectrum(output, corner="tt"):
    data = read(corner, "ofdm_spectrum.dat")
    offset = data["frequency_hz"] / 1e6
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(offset, data["input_dbr"], color="0.5", label="input")
    axis.plot(offset, data["output_9db_dbr"], label="output, 9 dB below P1dB")
    axis.plot(offset, data["output_6db_dbr"], label="output, 6 dB below P1dB")
    for low, high in ((-30, -11), (11, 30)):
        axis.axvspan(low, high, color="0.9", zorder=0)
    axis.set_xlim(-40, 40)
    axis.set_ylim(-80, 10)
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("density (dB, channel = 0)")
    axis.set_title(f"OFDM envelope through the model, high range, {corner}", fontsize=9)
    axis.grid(True)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


backoff(ROOT / "doc" / "model_backoff.png")
spectrum(ROOT / "doc" / "model_spectrum.png")
