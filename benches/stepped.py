"""Per-level figures of the stepped-drive transient (stepped_drive.spice): each level settles, then its last 30 cycles are measured."""
import re

import numpy as np

from common import F0, ROOT, pameas

LEVELS_DBM = [-20, -6, -4, -2, 0, 2, 4, 6, 8, 10, 12]
LEVELS = len(LEVELS_DBM)
MEASURED = 30

# cycles each level settles before its window: the boost climbs slowest where the drains swing little
# above the cascode gate, a few dB below compression
SETTLE = {-20: 10, -6: 10, -4: 20, -2: 40, 0: 40, 2: 40, 4: 40, 6: 20, 8: 10, 10: 10, 12: 10}
CYCLES = [SETTLE[dbm] + MEASURED for dbm in LEVELS_DBM]

# the shorter search that places the two tones, the model's comparison and the bursts: fewer levels,
# each read over fewer cycles after the same settle
SEARCH_DBM = [-20, -2, 2, 4, 6, 8, 10, 12]
SEARCH_MEASURED = 16
SEARCH_CYCLES = [SETTLE[dbm] + SEARCH_MEASURED for dbm in SEARCH_DBM]

CORE = "xh.xdut.xcore."
NET = "xh.xnet."
GATES = [CORE + "ga0p", CORE + "ga0n", CORE + "gb0p", CORE + "gb0n"]
DRAINS = [CORE + "xa0.dp", CORE + "xa0.dn", CORE + "xb0.dp", CORE + "xb0.dn"]
SOURCES = {segment: [CORE + f"x{kind}{segment}.d{side}" for kind in "ab" for side in "pn"] for segment in "01"}
CASCODE_GATES = {segment: CORE + f"vcas{segment}" for segment in "01"}
OUTPUTS = ["xh.rfoutp", "xh.rfoutn"]

# the boost's sg13_hv devices of each segment, as (gate, other terminal) pairs
BOOST = {segment: [(OUTPUTS[1], CORE + f"xboost.pk{segment}"), (OUTPUTS[1], OUTPUTS[0]),
                   (OUTPUTS[0], CORE + f"xboost.pk{segment}"),
                   (CORE + f"xboost.sg{segment}", CASCODE_GATES[segment]), (CORE + f"xboost.sg{segment}", CORE + f"xboost.pk{segment}"),
                   (f"xh.xdut.on{segment}", CORE + f"xboost.sg{segment}"), (f"xh.xdut.on{segment}", CORE + f"xboost.pk{segment}"),
                   (CORE + f"xboost.gw{segment}", CASCODE_GATES[segment]), (CORE + f"xboost.gw{segment}", CORE + f"vmir{segment}"),
                   (CORE + f"xboost.x{segment}", CASCODE_GATES[segment])]
         for segment in "01"}



def inductance(name):
    """Inductance of one pa_ind instance of the output network, in henries."""
    found = re.findall(rf"^{name}\s.*\spa_ind\s+l=([0-9.]+)n\s*$", (ROOT / "circuits" / "pa_network.spice").read_text(),
                       re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"no single inductor {name} in the output network")
    return float(found[0]) * 1e-9


# q = 10 inductors of the output network: (mid node, far node, inductance); the loss is in r = w l / 10
INDUCTORS = {
    "choke": [(NET + f"xchokes.xchoke{side}.m", f"xh.net{side}", inductance(f"xchoke{side}")) for side in "pn"],
    "balun": [(NET + f"xbal{side}.m", NET + f"bal{side}", inductance(f"xbal{side}")) for side in "pn"],
}
PROBES = sorted(set(GATES + DRAINS + SOURCES["1"] + list(CASCODE_GATES.values()) + OUTPUTS + ["xh.vss"]
                    + [node for pairs in BOOST.values() for pair in pairs for node in pair]
                    + [node for group in INDUCTORS.values() for mid, far, _ in group for node in (mid, far)]))
REQUIRED = ["vsource", "v(out)", "iboard", "ibias", "v(vboard)", "v(vbias)", "i(v.xh.vpinp)", "i(v.xh.vpinn)"] + \
    [f"v({node})" for node in PROBES]
BUDGET = ("drain_mw", "choke_mw", "balun_mw", "load_mw")


def level_ends(count, cycles):
    """The cycle at which each level ends, for levels of `cycles` each or of the listed cycles."""
    cycles = [cycles] * count if np.isscalar(cycles) else list(cycles)
    if len(cycles) != count:
        raise ValueError(f"{len(cycles)} level lengths for {count} levels")
    return np.cumsum(cycles)


def levels(data, count=LEVELS, cycles=CYCLES, measured=MEASURED):
    time = data["time"]
    ends = level_ends(count, cycles)
    period = 1 / F0
    names = ("pin", "pout", "pae", "swing_p", "swing_n", "vgs", "vgd", "vdg", "vcs_a", "vcs_b", "vds", "hv_gate",
             "vcas", "vcas_drift") + BUDGET
    table = {name: [] for name in names}
    for level in range(count):
        window = pameas.cycle_window(time, F0, measured, stop=ends[level] * period)
        inside = (time >= window.start) & (time <= window.stop)

        def mean(name):
            return pameas.window_mean(time, data[name], window)

        def part(name):
            return data[f"v({name})"][inside]

        def tone(name):
            return pameas.tone_phasor(time, data[name], window, F0)

        source = abs(tone("vsource"))
        output = abs(tone("v(out)"))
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
        sources = [node for segment in "01" for node in SOURCES[segment]]
        table["vds"].append(max((part(node) - vss).max() for node in sources))

        # every cascode against its own gate
        vdg, hv_gate = [], []
        for segment, gate in CASCODE_GATES.items():
            vdg += [(part(drain) - part(gate)).max() for drain in OUTPUTS]
            hv_gate += [np.abs(part(gate) - part(node)).max() for node in SOURCES[segment]]
            hv_gate += [np.abs(part(gate) - part(node)).max() for gate, node in BOOST[segment]]
        table["vdg"].append(max(vdg))
        table["hv_gate"].append(max(vdg + hv_gate))
        table["vcas"].append(mean(f"v({CASCODE_GATES['0']})"))

        # a cascode gate that still moves inside the window means the level was read unsettled
        third = pameas.Window(window.start, window.start + window.duration / 3, window.samples // 3)
        last = pameas.Window(window.stop - window.duration / 3, window.stop, window.samples // 3)
        table["vcas_drift"].append(max(
            abs(pameas.window_mean(time, data[f"v({gate})"], last) - pameas.window_mean(time, data[f"v({gate})"], third))
            for gate in CASCODE_GATES.values()))

        # output network at the fundamental: what the pins give, what the inductors and the load take
        pins = zip(OUTPUTS, ("i(v.xh.vpinp)", "i(v.xh.vpinn)"))
        table["drain_mw"].append(1e3 * sum(pameas.port_power_w(time, data[f"v({node})"], data[current], window, F0)
                                           for node, current in pins))
        for group in ("choke", "balun"):
            table[f"{group}_mw"].append(1e3 * sum(
                pameas.resistor_loss_w(time, data[f"v({mid})"] - data[f"v({far})"], 2 * np.pi * F0 * henry / 10,
                                       window, F0) for mid, far, henry in INDUCTORS[group]))
        table["load_mw"].append(1e3 * output ** 2 / (2 * 50.0))
    return {name: np.array(values) for name, values in table.items()}


def drive_pwl(levels_dbm, cycles, ramp=2):
    """PWL of the source's open-circuit peak volts: each level held for its cycles, reached in `ramp` cycles."""
    period = 1 / F0
    peaks = [pameas.source_peak_for(dbm) for dbm in levels_dbm]
    ends = level_ends(len(peaks), cycles)
    points = [(0.0, peaks[0])]
    for index, peak in enumerate(peaks):
        start = (ends[index - 1] if index else 0) * period
        if index:
            points.append((start + ramp * period, peak))
        points.append((ends[index] * period, peak))
    return "pwl(" + " ".join(f"{time * 1e9:.6g}n {peak:.6g}" for time, peak in points) + ")"


def write_decks():
    """Writes the drive and the run length of the stepped-drive decks from LEVELS_DBM and CYCLES."""
    drive = ROOT / "benches" / "stepped_drive.spice"
    text = re.sub(r"^vamp amp 0 .*\n(\+.*\n)*", "vamp amp 0 " + drive_pwl(LEVELS_DBM, CYCLES) + "\n", drive.read_text(),
                  flags=re.MULTILINE)
    drive.write_text(text)
    stop = sum(CYCLES) / F0
    for span in ("high", "low"):
        deck = ROOT / "benches" / f"p1db_{span}.sp"
        text = re.sub(r"^tran 6.4p \S+ 0 6.4p$", f"tran 6.4p {stop * 1e9:.6g}n 0 6.4p", deck.read_text(), flags=re.MULTILINE)
        deck.write_text(text)


if __name__ == "__main__":
    write_decks()
