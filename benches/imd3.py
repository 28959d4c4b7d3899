"""IMD3 at 6 dB below P1dB: the stepped-drive search finds P1dB, then two tones 20 MHz apart run on in the same transient."""
import re
import sys

import numpy as np

from common import F0, pameas, report, run_dir
from decks import Session, head, prepare, stepped_search
from stepped import CASCODE_GATES, SEARCH_CYCLES, SEARCH_DBM, SEARCH_MEASURED, level_ends

F1, F2 = 2.43e9, 2.45e9

LIMITS = pameas.Limits()
GATES = [f"v({node})" for node in CASCODE_GATES.values()]
VECTORS = ["v(sp)", "v(sn)", "v(out)"] + GATES


class Stage:
    """The two tones of the open transient, for pameas.hold_backoff."""

    nodes = GATES

    def __init__(self, session, start, final):
        self.session = session
        self.start = start
        self.final = final
        self.folder = session.name.parent

    def drive(self, total_dbm):
        peak = pameas.source_peak_for(total_dbm - 10 * np.log10(2))
        self.session.command(f"alter vtwo dc = {peak:.9g}")

    def advance(self, stop):
        self.session.run_to(stop, self.final)
        data = record(self.session, self.folder)
        return {"time": data["time"], "output": data["v(out)"], **{name: data[name] for name in GATES}}


def record(session, folder):
    session.command(f"wrdata two_tone.txt {' '.join(VECTORS)}")
    return pameas.read_wrdata(folder / "two_tone.txt", VECTORS)


def search_table(data):
    time = data["time"]
    source = data["v(sp)"] - data["v(sn)"]
    pin, pout = [], []
    for end in level_ends(len(SEARCH_DBM), SEARCH_CYCLES):
        window = pameas.cycle_window(time, F0, SEARCH_MEASURED, stop=end / F0)
        pin.append(pameas.available_power_dbm(abs(pameas.tone_phasor(time, source, window, F0))))
        pout.append(pameas.tone_power_dbm(abs(pameas.tone_phasor(time, data["v(out)"], window, F0)), 50.0))
    return np.array(pin), np.array(pout)


def deck(span, search_stop):
    """The search deck with a second drive: two tones whose envelope peaks as the search ends."""
    title, body, search = stepped_search(span, SEARCH_DBM, SEARCH_CYCLES, F0)
    ramp_off = f" {(search_stop + 1 / F0) * 1e9:.6g}n 0)"
    text = re.sub(r"^(vamp amp 0 pwl\(.*)\)$", rf"\g<1>{ramp_off}", search, flags=re.MULTILINE)
    tones = " + ".join(f"sin(6.283185307*{frequency:g}*(time-{search_stop:.9g}))" for frequency in (F1, F2))
    for name, sign in (("bsp", ""), ("bsn", "-")):
        text = re.sub(rf"^{name} (\w+) 0 v=.*$",
                      rf"{name} \g<1> 0 v={sign}0.5*(v(amp)*sin(6.283185307*f0*time) + v(two)*({tones}))",
                      text, flags=re.MULTILINE)
    text = re.sub(r"^\.control\n(.*\n)*?\.endc\n", "vtwo two 0 dc 0\n", text, flags=re.MULTILINE)
    if text.count("v(two)") != 2 or "vtwo two" not in text or ramp_off not in text or ".control" in text:
        raise SystemExit("the two-tone deck could not be made from the stepped-drive deck")
    return head(title) + text


def main():
    span = sys.argv[1]
    folder = run_dir()
    prepare(folder)
    search_stop = level_ends(len(SEARCH_DBM), SEARCH_CYCLES)[-1] / F0
    final = search_stop + (LIMITS.periods + 1) * pameas.envelope_period(F1, F2)
    session = Session("imd3", deck(span, search_stop), folder)

    # search, then the tones from the search's last level down
    try:
        session.run_to(search_stop, final)
        pin, pout = search_table(record(session, folder))
        _, pout_1db = pameas.p1db(pin, pout)
        pin_backoff = pameas.pin_at_pout(pin, pout, pout_1db - 6.0)
        slope = pameas.slope_at(pin, pout, pin_backoff)
        result = pameas.hold_backoff(Stage(session, search_stop, final), pout_1db, pin_backoff, slope, F1, F2,
                                     limits=LIMITS)
    except (pameas.MeasurementError, FileNotFoundError) as error:
        raise SystemExit(f"imd3 {span}: {error}") from None
    session.close()

    report("p1db_dbm", pout_1db)
    report("pin_dbm", result.drive_dbm)
    report("first_total_dbm", result.first_total_dbm)
    report("corrections", result.corrections)
    report("pout_total_dbm", result.total_dbm)
    report("backoff_db", result.backoff_db)
    report("settle_ns", result.settle * 1e9)
    report("two_tone_ns", result.two_tone_time * 1e9)
    report("drift_db", result.drift_db)
    report("vcas_drift_mv", result.node_drift_v * 1e3)
    report("imd3_dbc", result.imd3_dbc)


main()
