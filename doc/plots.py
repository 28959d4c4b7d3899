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


def compression(run, corner, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    for bench, label in (("p1db_high", "high range"), ("p1db_low", "low range")):
        table = stepped.levels(pameas.read_wrdata(find(run, bench, corner, "p1db.txt"), stepped.REQUIRED))
        left.plot(table["pin"][1:], table["pout"][1:], "o-", label=label)
        right.plot(table["pout"][1:], table["pae"][1:], "o-", label=label)
    left.set_xlabel("available input power (dBm)")
    left.set_ylabel("output power (dBm)")
    right.set_xlabel("output power (dBm)")
    right.set_ylabel("PAE (%)")
    for axes in (left, right):
        axes.grid(True)
        axes.legend()
    figure.suptitle(f"schematic, {corner}, signoff run of signoff/{run}.toml", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "pa"
    compression(run, "tt", ROOT / "doc" / "compression_tt.png")


main()
