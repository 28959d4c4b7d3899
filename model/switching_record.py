"""RANGE and EN changes through pa_ctrl into the model, at a fixed drive."""
import records
from records import ROOT, pameas

FIXED_DBM = -15.0
BACKOFF_DB = 6.0

# steps of the testbench at each drive, and the changes between them
STEPS = 8
CHANGES = [
    ("EN on, RANGE high", 0, 1),
    ("RANGE high to low", 1, 2),
    ("RANGE low to high", 2, 3),
    ("EN off, RANGE high", 3, 4),
    ("EN on, RANGE low", 5, 6),
    ("EN off, RANGE low", 6, 7),
]


def power(value):
    return "off" if value <= -299 else f"{value:.2f}"


def switching(run):
    pin_1db, pout_1db, sweep = run.p1db("high")
    backoff_dbm = pameas.pin_at_pout(sweep["pin_dbm"], sweep["pout_dbm"], pout_1db - BACKOFF_DB)
    drives = [FIXED_DBM, backoff_dbm]

    drive = run.folder / "switching_drive.txt"
    drive.write_text("".join(f"{value:.4f}\n" for value in drives))
    out = run.folder / "switching.dat"
    lines = run.icarus("switching", "switching_tb", [records.MODEL, records.CONTROL, ROOT / "model" / "switching_tb.sv"],
                       [f"+drive={drive}", f"+out={out}"], "switching done")
    failures = records.read_count(lines, "failures")
    data = pameas.read_wrdata(out, ["pin_dbm", "en", "range", "on0", "on1", "pout_dbm", "gain_db", "idd_ma"])
    if records.read_count(lines, "steps") != STEPS * len(drives) or len(data["step"]) != STEPS * len(drives):
        raise records.RecordError(f"switching gave {len(data['step'])} steps for {len(drives)} drives")

    text = run.header("Range switching of the envelope model through pa_ctrl")
    text += [f"drives: {FIXED_DBM:.2f} dBm, and {backoff_dbm:.2f} dBm where the high range is {BACKOFF_DB:.0f} dB below "
             f"its P1dB output of {pout_1db:.2f} dBm (P1dB input {pin_1db:.2f} dBm)",
             f"pa_ctrl decode and disabled-model checks: {failures} failures", ""]
    rows = []
    for number, pin in enumerate(drives):
        base = number * STEPS
        for name, before, after in CHANGES:
            first, second = base + before, base + after
            step = ""
            if min(data["pout_dbm"][first], data["pout_dbm"][second]) > -299:
                step = f"{data['gain_db'][second] - data['gain_db'][first]:+.2f}"
            rows.append([f"{pin:.2f}", name, power(data["pout_dbm"][first]), power(data["pout_dbm"][second]),
                         power(data["gain_db"][first]), power(data["gain_db"][second]), step,
                         f"{data['idd_ma'][first]:.2f}", f"{data['idd_ma'][second]:.2f}"])
    text += records.table(["pin dBm", "change", "pout before", "pout after", "gain before", "gain after", "gain step dB",
                           "IDD before mA", "IDD after mA"], rows)
    records.write(run.folder / "switching.txt", text)
    if failures:
        raise records.RecordError(f"{failures} decode or disabled-model failures, see {run.folder / 'switching.log'}")


if __name__ == "__main__":
    records.main(switching)
