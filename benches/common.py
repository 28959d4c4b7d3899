"""Glue between the bench decks and pameas: run folder, waveforms and printed figures."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import pameas  # noqa: E402

F0 = 2.44e9


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def waves(name, required=()):
    return pameas.read_wrdata(run_dir() / name, required=required)


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)
