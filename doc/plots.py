"""Datasheet plots from a finished sign-off run: make plots after make check (or signoff sim)."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import stepped  # noqa: E402
from common import pameas  # noqa: E402


def find(run, bench, corner, name):
    path = ROOT / "build" / "signoff" / run / "spec" / bench / corner / name
    if not path.exists():
        raise SystemExit(f"{path} is missing: run the bench first")
    return path


def compression(run, output):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for bench, corner, label in (("p1db_high", "tt", "high range, tt"), ("p1db_high", "slow_hot", "high range, slow_hot"),
                                 ("p1db_low", "tt", "low range, tt")):
        table = stepped.levels(pameas.read_wrdata(find(run, bench, corner, "p1db.txt"), stepped.REQUIRED))
        axes[0].plot(table["pin"], table["pout"], "o-", label=label)
        axes[1].plot(table["pin"], table["pout"] - table["pin"], "o-", label=label)
        axes[2].plot(table["pin"], table["pae"], "o-", label=label)
    for axis, name in zip(axes, ("output power (dBm)", "gain (dB)", "PAE (%)")):
        axis.set_xlabel("available input power (dBm)")
        axis.set_ylabel(name)
        axis.grid(True)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"extracted pa_core, signoff run of signoff/{run}.toml", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "pa"
    compression(run, ROOT / "doc" / "compression.png")


main()
