"""Output power, gain, PAE and supply current from 4 dB above the model's P1dB input to 12 dB below its P1dB output."""
import numpy as np

import records
from records import pameas

STEP_DB = 0.5
ABOVE_DB = 4.0
BELOW_DB = 12.0
BACKOFFS_DB = (0.0, 6.0, 12.0)


def at_output(data, target, name):
    """A column where the output first reaches `target`, interpolated in input power."""
    pin = pameas.pin_at_pout(data["pin_dbm"], data["pout_dbm"], target)
    return pameas.value_at_pin(data["pin_dbm"], data[name], pin)


def backoff(run):
    sweeps = []
    summary = []
    for span in ("high", "low"):
        pin_1db, pout_1db, _ = run.p1db(span)
        top = pin_1db + ABOVE_DB
        data = run.sweep(f"backoff_{span}", span, np.arange(top - 20, top + 0.001, STEP_DB))

        # from the top down to the first level 12 dB below the P1dB output
        below = np.nonzero(data["pout_dbm"] <= pout_1db - BELOW_DB)[0]
        if below.size == 0:
            raise records.RecordError(f"the {span} range sweep never falls {BELOW_DB} dB below P1dB")
        keep = np.arange(below[-1], data["pin_dbm"].size)
        within = data["beyond_table"] == 0
        reach = within[keep]
        if not reach[0] or np.any(~reach[:-1] & reach[1:]):
            raise records.RecordError(f"the {span} range sweep leaves the tables below its top")
        inside = {name: data[name][keep[reach]] for name in data}

        figures = {}
        for backoff_db in BACKOFFS_DB:
            target = pout_1db - backoff_db
            figures[backoff_db] = {name: at_output(inside, target, name) for name in ("pae_pct", "idd_ma")}
        summary.append([span, f"{pin_1db:.2f}", f"{pout_1db:.2f}",
                        *(f"{figures[b]['pae_pct']:.2f}" for b in BACKOFFS_DB),
                        *(f"{figures[b]['idd_ma']:.2f}" for b in BACKOFFS_DB),
                        f"{pin_1db + ABOVE_DB - inside['pin_dbm'][-1]:.1f}"])

        rows = [[f"{data['pin_dbm'][i]:.2f}", f"{data['pout_dbm'][i]:.2f}", f"{data['gain_db'][i]:.2f}",
                 f"{data['pae_pct'][i]:.2f}", f"{data['idd_ma'][i]:.2f}", f"{data['phase_deg'][i]:.1f}",
                 f"{data['input_v'][i]:.3f}", f"{data['drain_v'][i]:.3f}", "yes" if data["beyond_table"][i] else ""]
                for i in keep[::-1]]
        sweeps += [f"{span} range, {len(keep)} levels in {STEP_DB} dB steps", ""]
        sweeps += records.table(["pin dBm", "pout dBm", "gain dB", "PAE %", "IDD mA", "phase deg", "core in V",
                                "drain V", "beyond"], rows)
        sweeps.append("")
        np.savetxt(run.folder / f"backoff_{span}_record.dat",
                   np.column_stack([data[name][keep] for name in ("pin_dbm", "pout_dbm", "gain_db", "pae_pct", "idd_ma",
                                                                  "phase_deg", "beyond_table")]),
                   header="pin_dbm pout_dbm gain_db pae_pct idd_ma phase_deg beyond_table", comments="", fmt="%.6g")

    lines = run.header("Back-off sweep of the envelope model") + [
        "P1dB against the gain at -20 dBm in; PAE and supply current at P1dB and 6 and 12 dB below its output;",
        "the last column is how far below the sweep's top the tables end (0 when they hold the whole sweep)", "",
        *records.table(["range", "P1dB in dBm", "P1dB out dBm", "PAE P1dB %", "PAE -6 %", "PAE -12 %",
                        "IDD P1dB mA", "IDD -6 mA", "IDD -12 mA", "tables end dB"], summary), ""] + sweeps
    records.write(run.folder / "backoff.txt", lines)


if __name__ == "__main__":
    records.main(backoff)
