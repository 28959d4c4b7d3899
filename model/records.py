"""Icarus runs of the envelope model on a table that the model bench made, and the record files."""
import datetime
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pameas  # noqa: E402
from decks import SimulationError as RecordError, icarus, read_count  # noqa: E402

BUILD = ROOT / "build"
RECORDS = BUILD / "records"
MODEL = ROOT / "model" / "gwalior_duo.sv"
CONTROL = ROOT / "rtl" / "pa_ctrl.sv"

# the model bench's reference drive for the gain, as its stepped drive starts
REFERENCE_DBM = -20.0
SEARCH_TOP_DBM = 12.0


class Run:
    """One corner's table, copied by make from the model bench and checked against the stamp made before it."""

    def __init__(self, corner):
        self.corner = corner
        self.folder = RECORDS / corner
        self.table = self.folder / "model_table.txt"
        self.folder.mkdir(parents=True, exist_ok=True)
        stamp = RECORDS / f"{corner}.start"
        if not self.table.is_file():
            raise RecordError(f"no model table at {self.table}: the model bench did not finish at {corner}")
        if stamp.is_file() and self.table.stat().st_mtime < stamp.stat().st_mtime:
            raise RecordError(f"{self.table} is older than this run's model bench at {corner}")
        self.bench = self._bench_lines()

    def _bench_lines(self):
        log = RECORDS / f"model_{self.corner}.log"
        if not log.is_file():
            return ["model bench log not found"]
        lines = [line.strip() for line in log.read_text().splitlines()]
        return [line for line in lines if line.startswith(("model ", "row model_p1db"))] or ["model bench printed no figures"]

    def header(self, title):
        commit = git("rev-parse", "--short", "HEAD")
        if git("status", "--porcelain", "--untracked-files=no"):
            commit += " with local changes"
        stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        return [title, "",
                f"run: {stamp}, commit {commit}",
                f"model: model/gwalior_duo.sv, table {self.table.relative_to(ROOT)}",
                f"corner: {self.corner}",
                *(f"model bench: {line}" for line in self.bench), ""]

    def icarus(self, name, top, sources, arguments, end):
        return icarus(name, top, sources, self.folder, end, [f"+table={self.table}", *arguments])

    def sweep(self, name, span, drive_dbm):
        """The model at each available input power, in the high or low range, through the model bench's sweep."""
        drive = self.folder / f"{name}_drive.txt"
        drive.write_text("".join(f"{pameas.source_peak_for(value):.8g}\n" for value in drive_dbm))
        out = self.folder / f"{name}.dat"
        self.icarus(name, "sweep_tb", [MODEL, ROOT / "model" / "sweep_tb.sv"],
                    [f"+drive={drive}", f"+out={out}", f"+range={span}"], "sweep done")
        data = pameas.read_wrdata(out, ["pout_dbm", "gain_db", "pae_pct", "idd_ma", "load_phase", "beyond_table"])
        if len(data["source_v"]) != len(drive_dbm):
            raise RecordError(f"{name} gave {len(data['source_v'])} rows for {len(drive_dbm)} drive levels")
        data["pin_dbm"] = np.asarray(drive_dbm, dtype=float)
        data["phase_deg"] = (np.degrees(data["load_phase"]) + 180) % 360 - 180
        return data

    def p1db(self, span):
        """The model's P1dB against its gain at the reference drive: input, output and the sweep used.

        A sweep in 0.5 dB steps brackets the point, and a second in 0.05 dB steps places it.
        """
        coarse = self.sweep(f"p1db_{span}", span, np.arange(REFERENCE_DBM, SEARCH_TOP_DBM + 0.01, 0.5))
        within = coarse["beyond_table"] == 0
        reference = coarse["gain_db"][0]
        if not within[0]:
            raise RecordError(f"the {span} range is beyond the table at {REFERENCE_DBM} dBm")
        pin_coarse, _ = pameas.p1db(coarse["pin_dbm"][within], coarse["pout_dbm"][within], reference)
        fine = self.sweep(f"p1db_{span}_fine", span, np.arange(pin_coarse - 0.5, pin_coarse + 0.501, 0.05))
        reach = fine["beyond_table"] == 0
        drive = np.concatenate([[REFERENCE_DBM], fine["pin_dbm"][reach]])
        output = np.concatenate([[coarse["pout_dbm"][0]], fine["pout_dbm"][reach]])
        pin_1db, pout_1db = pameas.p1db(drive, output, reference)
        return pin_1db, pout_1db, coarse


def git(*arguments):
    result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def table(columns, rows):
    """Fixed-width text table; rows are sequences of already formatted cells."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(columns, *rows)]
    lines = ["  ".join(str(cell).rjust(width) for cell, width in zip(line, widths)) for line in [columns, *rows]]
    return lines


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


def main(record):
    """Run one record at the corner named on the command line; a failure is written into its file too."""
    if len(sys.argv) != 2:
        raise SystemExit(f"usage: {sys.argv[0]} CORNER")
    corner = sys.argv[1]
    try:
        record(Run(corner))
    except (RecordError, pameas.MeasurementError) as error:
        path = RECORDS / corner / f"{record.__name__}.txt"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"{record.__name__} record at {corner} failed: {error}\n")
        raise SystemExit(f"{record.__name__} record at {corner} failed: {error}")
