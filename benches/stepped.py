"""Per-level figures of the stepped-drive transient (stepped_drive.spice): eleven levels of 40 cycles, the last 30 measured."""
import numpy as np

from common import F0, pameas

LEVELS = 11
CYCLES = 40
MEASURED = 30
CORE = "xh.xdut.xcore."
GATES = [CORE + "ga0p", CORE + "ga0n", CORE + "gb0p", CORE + "gb0n"]
DRAINS = [CORE + "xa0.dp", CORE + "xa0.dn", CORE + "xb0.dp", CORE + "xb0.dn"]
REQUIRED = ["vsource", "v(out)", "iboard", "ibias", "v(vboard)", "v(vbias)", "v(xh.rfoutp)",
            "v(xh.rfoutn)", "v(xh.vss)", f"v({CORE}vcas0)"] + [f"v({n})" for n in GATES + DRAINS]


def levels(data, count=LEVELS, cycles=CYCLES, measured=MEASURED):
    time = data["time"]
    period = 1 / F0
    names = ("pin", "pout", "pae", "swing_p", "swing_n", "vgs", "vgd", "vdg", "vcs_a", "vcs_b")
    table = {name: [] for name in names}
    for level in range(count):
        window = pameas.cycle_window(time, F0, measured, stop=(level + 1) * cycles * period)
        inside = (time >= window.start) & (time <= window.stop)

        def mean(name):
            return pameas.window_mean(time, data[name], window)

        def part(name):
            return data[f"v({name})"][inside]

        source = abs(pameas.tone_phasor(time, data["vsource"], window, F0))
        output = abs(pameas.tone_phasor(time, data["v(out)"], window, F0))
        pin = pameas.available_power_dbm(source)
        pout = pameas.tone_power_dbm(output, 50.0)
        supplies = [(mean("v(vboard)"), mean("iboard")), (mean("v(vbias)"), mean("ibias"))]
        table["pin"].append(pin)
        table["pout"].append(pout)
        table["pae"].append(pameas.pae_pct(pout, pin, supplies))

        # swings and device voltages, both sides
        for side in "pn":
            drain = f"xh.rfout{side}"
            table[f"swing_{side}"].append(np.abs(part(drain) - mean(f"v({drain})")).max())
        vss = part("xh.vss")
        table["vgs"].append(max((part(gate) - vss).max() for gate in GATES))
        table["vgd"].append(max((part(gate) - part(drain)).max() for gate, drain in zip(GATES, DRAINS)))
        for name, drains in (("vcs_a", DRAINS[:2]), ("vcs_b", DRAINS[2:])):
            table[name].append(min((part(drain) - vss).min() for drain in drains))
        cascode_gate = part(CORE + "vcas0")
        table["vdg"].append(max((part(f"xh.rfout{side}") - cascode_gate).max() for side in "pn"))
    return {name: np.array(values) for name, values in table.items()}


def drive_pwl(levels_dbm, cycles, ramp=2):
    """PWL of the source's open-circuit peak volts: each level held for `cycles`, reached in `ramp` cycles."""
    period = 1 / F0
    peaks = [pameas.source_peak_for(dbm) for dbm in levels_dbm]
    points = [(0.0, peaks[0])]
    for index, peak in enumerate(peaks):
        start = index * cycles * period
        if index:
            points.append((start + ramp * period, peak))
        points.append(((index + 1) * cycles * period, peak))
    return "pwl(" + " ".join(f"{time * 1e9:.6g}n {peak:.6g}" for time, peak in points) + ")"
