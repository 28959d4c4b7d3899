"""Segment tables at the corner, the envelope model over the stage's own drive, and the stage's P1dB."""
import os
import re
import sys

import numpy as np

from common import F0, ROOT, pameas, report, run_dir
from decks import SimulationError, finish, head, icarus, prepare, simulate, split, start, stepped_search
from stepped import REQUIRED, SEARCH_CYCLES, SEARCH_DBM, SEARCH_MEASURED, levels

# differential peak volts at the core's pins, and at the drains as fractions of the supply
INPUT_GRID = [0, 0.1, 0.3, 0.5, 0.7, 0.9, 1.1, 1.35, 1.6, 2.0, 2.6, 3.4, 4.4]
DRAIN_GRID = [0, 0.2, 0.4, 0.7, 0.9, 1.05, 1.2, 1.35, 1.5, 1.65, 1.8, 1.95]
POINT_CYCLES = 6
POINT_MEASURED = 4
SETTLE_CYCLES = 30

# phasors of the fixture refer to its input, sin(2 pi f0 t) on the p side
REFERENCE = -1j


def networks(folder):
    title, body = split(ROOT / "benches" / "model_networks.sp")
    simulate("networks", head(title) + body, folder)
    data = pameas.read_wrdata(folder / "model_networks.txt")
    design = int(np.argmin(np.abs(data["frequency"] - F0)))
    if abs(data["frequency"][design] - F0) > 1e6:
        raise SystemExit("the networks deck has no point at 2.44 GHz")
    values = {name: complex(data[name][design]) for name in data if name != "frequency"}
    dc = dict(re.findall(r"^(\w+) = (\S+)$", (folder / "model_dc.txt").read_text(), re.MULTILINE))
    values["r_dc"] = float(dc["drop_v"]) / float(dc["board_a"])
    return values


def schedule(input_grid, drain_grid):
    """(input index, drain index, end of the point in cycles) for every point, in the order swept.

    The drain amplitude is the outer loop and rises, so that the cascode gate boost, which the
    drains pump, only climbs; each drain level starts with SETTLE_CYCLES at the first input level.
    """
    points, cycles = [], 0
    for k in range(len(drain_grid)):
        cycles += SETTLE_CYCLES
        for i in range(len(input_grid)):
            cycles += POINT_CYCLES
            points.append((i, k, cycles))
    return points


def fixture_deck(phase, vdd, input_grid, drain_grid):
    title, body = split(ROOT / "benches" / "model_fixture.sp")
    period = 1 / F0
    amplitude, drain = [(0.0, input_grid[0])], [(0.0, drain_grid[0] * vdd)]
    for i, k, end in schedule(input_grid, drain_grid):
        first = i == 0
        start_time = (end - POINT_CYCLES - (SETTLE_CYCLES if first else 0)) * period
        ramp = start_time + period if start_time > 0 else 0.0
        stop_time = end * period
        amplitude += [(ramp, input_grid[i]), (stop_time, input_grid[i])]
        drain += [(ramp, drain_grid[k] * vdd), (stop_time, drain_grid[k] * vdd)]
    step_cycles = schedule(input_grid, drain_grid)[-1][2]

    def pwl(points):
        return "pwl(" + " ".join(f"{t * 1e9:.6g}n {v:.6g}" for t, v in points[1:]) + ")"

    # one more cycle, so that the last window ends inside the waveform
    stop = (step_cycles + 1) * period
    body = re.sub(r"^vamp amp 0 .*$", f"vamp amp 0 {pwl(amplitude)}", body, flags=re.MULTILINE)
    body = re.sub(r"^vdrv drv 0 .*$", f"vdrv drv 0 {pwl(drain)}", body, flags=re.MULTILINE)
    body = re.sub(r"^\.param f0=2.44e9 phase=\S+$", f".param f0=2.44e9 phase={phase:.6g}", body, flags=re.MULTILINE)
    body = re.sub(r"^tran 6.4p 1n 0 6.4p$", f"tran 6.4p {stop * 1e9:.6g}n 0 6.4p", body, flags=re.MULTILINE)
    if body.count(f"{stop * 1e9:.6g}n 0 6.4p") != 1 or f"phase={phase:.6g}" not in body:
        raise SystemExit("the fixture deck could not be written")
    return head(title) + body


def tables(folder, vdd, input_grid, drain_grid):
    """Phasors and means of every (input, drain) point, indexed [input][drain]."""
    data = pameas.read_wrdata(folder / "fixture.txt", ["vin", "vdrain", "iin", "ia", "ib", "idc", "ivdd", "ivddb"])
    time = data["time"]
    shape = (len(input_grid), len(drain_grid))
    result = {name: np.zeros(shape, dtype=complex) for name in ("vin", "vdrain", "iin", "ia", "ib")}
    result.update({name: np.zeros(shape) for name in ("idc", "ivdd", "ivddb")})
    for i, k, end in schedule(input_grid, drain_grid):
        a, d = input_grid[i], drain_grid[k]
        window = pameas.cycle_window(time, F0, POINT_MEASURED, stop=end / F0)
        for name in ("vin", "vdrain", "iin", "ia", "ib"):
            result[name][i, k] = pameas.tone_phasor(time, data[name], window, F0) / REFERENCE
        for name in ("idc", "ivdd", "ivddb"):
            result[name][i, k] = pameas.window_mean(time, data[name], window)
        if abs(abs(result["vin"][i, k]) - a) > 0.01 * a + 1e-3 or abs(abs(result["vdrain"][i, k]) - d * vdd) > 0.01 * d * vdd + 1e-3:
            raise SystemExit(f"fixture point {a} V in, {d * vdd:.3f} V drain was not held")
    return result


def write_table(path, fixture, net, vdd, vdd_bias, input_grid, drain_grid):
    # the drains' linear admittance at rest is already in the measured load, so only what the drive adds is
    # kept; the first drain level is zero, so the admittance is read at the second
    rest = fixture["vdrain"][0, 1]
    out_a = fixture["ia"] - fixture["ia"][0, 1] / rest * fixture["vdrain"]
    out_b = fixture["ib"] - fixture["ib"][0, 1] / rest * fixture["vdrain"]
    feed = net["zsource"] * fixture["iin"]
    lines = [f"{len(input_grid)} {len(drain_grid)}",
             " ".join(f"{a:.6g}" for a in input_grid),
             " ".join(f"{d * vdd:.6g}" for d in drain_grid)]
    # the boost's rectifier draws from the drains what its clamp returns to VDD, one supply on the board,
    # so the dc table holds the drains' and VDD's current above VDD's current at rest
    bias_vdd = float(fixture["ivdd"][0, 0])
    bias_vddb = float(fixture["ivddb"][0, 0])
    dc = fixture["idc"] + fixture["ivdd"] - bias_vdd
    for table in (out_a.real, out_a.imag, out_b.real, out_b.imag, feed.real, feed.imag, dc):
        lines += [" ".join(f"{value:.8g}" for value in row) for row in table]
    lines.append(f"{vdd:.6g} {vdd_bias:.6g} {net['r_dc']:.6g} 100 50 {bias_vdd:.8g} {bias_vddb:.8g}")
    for segments, span in ((1, "low"), (2, "high")):
        extra = net[f"yin_{span}"] - segments * net["yseg_in"]
        k = 1 + net["zsource"] * extra
        z, h = net[f"zload_{span}"], net[f"hout_{span}"]
        lines.append(" ".join(f"{v:.8g}" for v in (k.real, k.imag, z.real, z.imag, h.real, h.imag)))
    lines.append(f"{net['vthevenin'].real:.8g} {net['vthevenin'].imag:.8g}")
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, table, sources, span):
    """The model's output power and supply current at each source amplitude, from Icarus."""
    drive, sweep = folder / f"model_drive_{span}.txt", folder / f"model_sweep_{span}.txt"
    drive.write_text("".join(f"{abs(v):.8g}\n" for v in sources))
    try:
        icarus(f"model_sweep_{span}", "sweep_tb", [ROOT / "model" / "gwalior_duo.sv", ROOT / "model" / "sweep_tb.sv"],
               folder, "sweep done", [f"+table={table}", f"+drive={drive}", f"+range={span}", f"+out={sweep}"])
    except SimulationError as error:
        raise SystemExit(f"the model run failed: {error}")
    rows = [line.split() for line in sweep.read_text().splitlines() if line.strip()]
    if len(rows) != len(sources) + 1:
        raise SystemExit(f"the model gave {len(rows) - 1} rows for {len(sources)} drive levels")
    names = rows[0]
    return {name: np.array([float(row[index]) for row in rows[1:]]) for index, name in enumerate(names)}


def build_table(folder, input_grid=INPUT_GRID, drain_grid=DRAIN_GRID, also=()):
    """Sweep one segment at the corner and write the model's table; `also` lists (name, deck) run alongside."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    vdd_bias = float(os.environ["SIGNOFF_VDD_BIAS"])
    net = networks(folder)
    phase = float(np.angle(-net["zload_high"] * (net["yseg_a"] + net["yseg_b"])))
    runs = {"fixture": start("fixture", fixture_deck(phase, vdd, input_grid, drain_grid), folder)}
    for name, deck in also:
        runs[name] = start(name, deck, folder)
    for name, process in runs.items():
        finish(name, process, folder)
    table = folder / "model_table.txt"
    write_table(table, tables(folder, vdd, input_grid, drain_grid), net, vdd, vdd_bias, input_grid, drain_grid)
    return table


def stage_deck(span):
    title, _, search = stepped_search(span, SEARCH_DBM, SEARCH_CYCLES, F0)
    # each range's search writes its own record
    return head(title) + search.replace("wrdata p1db.txt", f"wrdata p1db_{span}.txt")


def compare(folder, table, span):
    """The stage's and the model's P1dB over the stage's own drive in one range."""
    data = pameas.read_wrdata(folder / f"p1db_{span}.txt", REQUIRED)
    stage = levels(data, len(SEARCH_DBM), SEARCH_CYCLES, SEARCH_MEASURED)
    sources = [pameas.source_peak_for(pin) for pin in stage["pin"]]
    model = run_model(folder, table, [0.0] + sources, span)
    reach = model["beyond_table"][1:] == 0
    model_p1db = pameas.p1db(stage["pin"][reach], model["pout_dbm"][1:][reach])[1]
    return data, stage, model, reach, pameas.p1db(stage["pin"], stage["pout"])[1], model_p1db


def main():
    folder = run_dir()
    prepare(folder)
    table = build_table(folder, also=[(f"stage_{span}", stage_deck(span)) for span in ("high", "low")])

    data, stage, model, reach, stage_p1db, model_p1db = compare(folder, table, "high")
    pin = stage["pin"][reach]

    # supply current at the lowest drive, where the stage is nearly at rest
    window = pameas.cycle_window(data["time"], F0, SEARCH_MEASURED, stop=SEARCH_CYCLES[0] / F0)
    stage_idd = sum(pameas.window_mean(data["time"], data[name], window) for name in ("iboard", "ibias"))

    report("stage_p1db_dbm", stage_p1db)
    report("model_p1db_dbm", model_p1db)
    report("p1db_error_db", abs(model_p1db - stage_p1db))
    report("model_gain_db", model["gain_db"][1])
    report("stage_gain_db", stage["pout"][0] - stage["pin"][0])
    report("model_iq_ma", model["idd_ma"][0])
    report("idd_error_pct", 100 * abs(model["idd_ma"][1] / (1e3 * stage_idd) - 1))
    for index in range(len(pin)):
        print(f"level {index}: pin {pin[index]:.2f} dBm, stage {stage['pout'][index]:.2f}, model {model['pout_dbm'][1 + index]:.2f} dBm")

    _, _, _, _, stage_low, model_low = compare(folder, table, "low")
    report("stage_p1db_low_dbm", stage_low)
    report("model_p1db_low_dbm", model_low)
    report("p1db_low_error_db", abs(model_low - stage_low))


def quiescent():
    """The model's quiescent current from a table of the first input and drain levels alone."""
    folder = run_dir()
    prepare(folder)
    table = build_table(folder, INPUT_GRID[:2], DRAIN_GRID[:2])
    model = run_model(folder, table, [0.0], "high")
    report("iq_ma", model["idd_ma"][0])


if __name__ == "__main__":
    quiescent() if sys.argv[1:] == ["quiescent"] else main()
