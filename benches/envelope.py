"""The cascode gate's attack and release: a tone burst at the P1dB drive, then one at 6 dB below it."""
import re

import numpy as np

from common import F0, pameas, report, run_dir
from decks import head, prepare, simulate, stepped_search
from stepped import CASCODE_GATES, REQUIRED, SEARCH_CYCLES, SEARCH_DBM, SEARCH_MEASURED, levels

# each burst and each rest after it, and the span averaged at either end of a step
BURST = 150e-9
REST = 120e-9
HOLD = 15e-9
START = 20e-9


def burst_pwl(peaks):
    ramp = 2 / F0
    points, edges, time = [(0.0, 0.0)], [], START
    for peak in peaks:
        points += [(time, 0.0), (time + ramp, peak), (time + BURST, peak), (time + BURST + ramp, 0.0)]
        edges.append((time, time + BURST, time + BURST + REST))
        time += BURST + REST
    return "pwl(" + " ".join(f"{t * 1e9:.6g}n {v:.6g}" for t, v in points) + ")", edges, time


def main():
    folder = run_dir()
    prepare(folder)
    title, body, search = stepped_search("high", SEARCH_DBM, SEARCH_CYCLES, F0)
    simulate("p1db", head(title) + search, folder)
    table = levels(pameas.read_wrdata(folder / "p1db.txt", REQUIRED), len(SEARCH_DBM), SEARCH_CYCLES, SEARCH_MEASURED)
    pin_1db, pout_1db = pameas.p1db(table["pin"], table["pout"])
    pin_backoff = pameas.pin_at_pout(table["pin"], table["pout"], pout_1db - 6.0)

    gate = CASCODE_GATES["0"]
    drive, edges, stop = burst_pwl([pameas.source_peak_for(pin) for pin in (pin_1db, pin_backoff)])
    deck = re.sub(r"^vamp .*\n(\+.*\n)*", f"vamp amp 0 {drive}\n", body, flags=re.MULTILINE)
    deck = re.sub(r"^tran .*$", f"tran 6.4p {stop * 1e9:.6g}n 0 6.4p", deck, flags=re.MULTILINE)
    deck = re.sub(r"^wrdata .*\n(\+.*\n)*", f"wrdata bursts.txt v({gate})\n", deck, flags=re.MULTILINE)
    if deck.count("pwl(") != 1 or "bursts.txt" not in deck:
        raise SystemExit("the burst deck could not be made from the stepped-drive deck")
    simulate("bursts", head(title) + deck, folder)

    data = pameas.read_wrdata(folder / "bursts.txt", [f"v({gate})"])
    time, vcas = data["time"], data[f"v({gate})"]
    report("p1db_pin_dbm", pin_1db)
    report("backoff_pin_dbm", pin_backoff)
    report("vcas_rest_v", pameas.window_mean(time, vcas, pameas.Window(START - HOLD / 3, START, 256)))
    for name, (rise, fall, end) in zip(("p1db", "backoff"), edges):
        level = pameas.window_mean(time, vcas, pameas.Window(fall - HOLD, fall, 4096))
        report(f"vcas_{name}_v", level)

        # a lift too small to time is said so, and no time is printed for it
        try:
            attack = pameas.step_time(time, vcas, rise, fall, HOLD, carrier=F0)
            release = pameas.step_time(time, vcas, fall, end, HOLD, carrier=F0)
        except pameas.StepTooSmall as small:
            print(f"{name}: {small}, not timed")
            continue
        report(f"attack_{name}_ns", 1e9 * attack.time)
        report(f"release_{name}_ns", 1e9 * release.time)


main()
