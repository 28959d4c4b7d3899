"""IMD3 at 6 dB below P1dB: the stepped-drive deck finds P1dB, then two tones 20 MHz apart."""
import re
import sys

import numpy as np

from common import F0, pameas, report, run_dir
from decks import head, prepare, simulate, stepped_search
from stepped import REQUIRED, levels

F1, F2 = 2.43e9, 2.45e9
SETTLE = 20e-9

# a shorter drive than the p1db benches', which only places the two tones
SEARCH_DBM = [-20, -2, 2, 4, 6, 8, 10, 12]
SEARCH_CYCLES = 24
SEARCH_MEASURED = 16


def main():
    span = sys.argv[1]
    folder = run_dir()
    prepare(folder)
    title, body, search = stepped_search(span, SEARCH_DBM, SEARCH_CYCLES, F0)
    head_text = head(title)
    simulate("p1db", head_text + search, folder)
    table = levels(pameas.read_wrdata(folder / "p1db.txt", REQUIRED), len(SEARCH_DBM), SEARCH_CYCLES, SEARCH_MEASURED)
    pin_1db, pout_1db = pameas.p1db(table["pin"], table["pout"])
    pin_backoff = pameas.pin_at_pout(table["pin"], table["pout"], pout_1db - 6.0)

    # two tones sharing the backed-off input power
    amplitude = pameas.source_peak_for(pin_backoff - 10 * np.log10(2))
    tones = f"{amplitude:.6g}*(sin(6.283185307*{F1:g}*time)+sin(6.283185307*{F2:g}*time))"
    stop = SETTLE + pameas.common_period([F1, F2])
    two_tone = re.sub(r"^vamp .*\n(\+.*\n)*", "", body, flags=re.MULTILINE)
    two_tone = re.sub(r"^(bsp sp 0 v=).*$", rf"\g<1>0.5*{tones}", two_tone, flags=re.MULTILINE)
    two_tone = re.sub(r"^(bsn sn 0 v=).*$", rf"\g<1>-0.5*{tones}", two_tone, flags=re.MULTILINE)
    two_tone = re.sub(r"^tran .*$", f"tran 6.4p {stop * 1e9:.6g}n 0 6.4p", two_tone, flags=re.MULTILINE)
    two_tone = re.sub(r"^wrdata .*\n(\+.*\n)*", "wrdata two_tone.txt v(out)\n", two_tone, flags=re.MULTILINE)
    if "v(amp)" in two_tone or "two_tone.txt" not in two_tone:
        raise SystemExit("the two-tone deck could not be made from the stepped-drive deck")
    simulate("two_tone", head_text + two_tone, folder)

    data = pameas.read_wrdata(folder / "two_tone.txt", ["v(out)"])
    result = pameas.two_tone(data["time"], data["v(out)"], F1, F2, 50.0, cycles=1)
    report("p1db_dbm", pout_1db)
    report("pin_dbm", pin_backoff)
    tones_mw = [10 ** (result[key] / 10) for key in ("tone_low_dbm", "tone_high_dbm")]
    report("pout_total_dbm", 10 * np.log10(sum(tones_mw)))
    report("imd3_dbc", result["imd3_dbc"])


main()
