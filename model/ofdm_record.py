"""An 802.11g-like OFDM envelope through the model's AM-AM and AM-PM: spectrum, adjacent-channel power and EVM."""
import numpy as np

import records
from records import REFERENCE_DBM, ROOT, pameas

SYMBOLS = 16
SEED = 1
OVERSAMPLE = 4
RATE = 20e6 * OVERSAMPLE
BACKOFFS_DB = (6.0, 9.0)
CURVE_POINTS = 160
TOLERANCE_DB = 0.05
RUNS = 4
SOURCE_OHM = 100.0
LOAD_OHM = 50.0


def mean_dbm(peak_volts, ohms):
    return pameas.watts_to_dbm(np.mean(np.abs(peak_volts) ** 2) / (2 * ohms))


def source_volts(envelope, dbm):
    """Open-circuit source envelope whose mean available power is `dbm`."""
    return envelope * np.sqrt(8 * SOURCE_OHM * pameas.dbm_to_watts(dbm) / np.mean(np.abs(envelope) ** 2))


def predicted_dbm(envelope, pin_dbm, pin_grid, pout_grid):
    """Mean output power from a measured output against input power, with constant gain below the grid."""
    volts = np.abs(source_volts(envelope, pin_dbm))
    sample_pin = 10 * np.log10(np.maximum(volts, 1e-12) ** 2 / (8 * SOURCE_OHM) / 1e-3)
    gain = np.interp(sample_pin, pin_grid, pout_grid - pin_grid)
    return pameas.watts_to_dbm(np.mean(pameas.dbm_to_watts(sample_pin + gain)))


def solve(function, target, low, high):
    for _ in range(60):
        middle = (low + high) / 2
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def through_model(run, name, envelope, pin_dbm):
    source = source_volts(envelope, pin_dbm)
    samples = run.folder / f"{name}_source.txt"
    samples.write_text("".join(f"{abs(value):.10g} {np.angle(value):.10g}\n" for value in source))
    out = run.folder / f"{name}.dat"
    curve = run.folder / f"{name}_curve.dat"
    lines = run.icarus(name, "ofdm_tb", [records.MODEL, ROOT / "model" / "ofdm_tb.sv"],
                       [f"+samples={samples}", f"+out={out}", f"+curve={curve}", "+range=high",
                        f"+points={CURVE_POINTS}"], "ofdm done")
    data = pameas.read_wrdata(out, ["load_re", "load_im", "beyond_table"])
    if records.read_count(lines, "samples") != envelope.size or data["sample"].size != envelope.size:
        raise records.RecordError(f"{name} gave {data['sample'].size} samples for {envelope.size}")
    return source, data["load_re"] + 1j * data["load_im"], records.read_count(lines, "beyond_table"), \
        pameas.read_wrdata(curve, ["gain_db", "pout_dbm", "phase_deg"])


def papr_db(values):
    power = np.abs(values) ** 2
    return float(10 * np.log10(power.max() / power.mean()))


def ofdm(run):
    pin_1db, pout_1db, sweep = run.p1db("high")
    envelope, data = pameas.ofdm_signal(SYMBOLS, SEED, OVERSAMPLE)
    within = sweep["beyond_table"] == 0
    pin_grid, pout_grid = sweep["pin_dbm"][within], sweep["pout_dbm"][within]

    frequency, density = pameas.spectrum(envelope, RATE)
    input_channel = pameas.adjacent_channel(frequency, density)
    spectra = {"frequency_hz": frequency, "input_dbr": density}
    input_evm = pameas.evm(data, pameas.ofdm_demodulate(envelope, SYMBOLS, OVERSAMPLE))
    rows = [["input", "", "", "", f"{papr_db(envelope):.2f}", "", f"{input_channel['lower_dbc']:.1f}",
             f"{input_channel['upper_dbc']:.1f}", f"{100 * input_evm:.2f}", "", ""]]
    runs_made = []

    for backoff_db in BACKOFFS_DB:
        target = pout_1db - backoff_db
        pin = solve(lambda value: predicted_dbm(envelope, value, pin_grid, pout_grid), target, REFERENCE_DBM, pin_1db + 6)
        name = f"ofdm_{backoff_db:.0f}db"
        for attempt in range(RUNS):
            source, load, beyond, curve = through_model(run, name, envelope, pin)
            reached = mean_dbm(load, LOAD_OHM)
            if abs(reached - target) <= TOLERANCE_DB:
                break

            # the model's own curve of this run places the next drive
            curve_pin = pameas.available_power_dbm(curve["source_v"], SOURCE_OHM)
            pin = solve(lambda value: predicted_dbm(envelope, value, curve_pin, curve["pout_dbm"]), target,
                        REFERENCE_DBM, pin + 1)
        else:
            raise records.RecordError(f"the output stays {reached - target:+.2f} dB from {target:.2f} dBm "
                                      f"after {RUNS} runs at {backoff_db} dB back-off")
        runs_made.append(attempt + 1)

        frequency, density = pameas.spectrum(load, RATE)
        channel = pameas.adjacent_channel(frequency, density)
        error = pameas.evm(data, pameas.ofdm_demodulate(load, SYMBOLS, OVERSAMPLE))
        spectra[f"output_{backoff_db:.0f}db_dbr"] = density
        rows.append([f"{backoff_db:.0f} dB back-off", f"{mean_dbm(source, 4 * SOURCE_OHM):.2f}", f"{reached:.2f}",
                     f"{reached - mean_dbm(source, 4 * SOURCE_OHM):.2f}", f"{papr_db(source):.2f}",
                     f"{papr_db(load):.2f}", f"{channel['lower_dbc']:.1f}", f"{channel['upper_dbc']:.1f}",
                     f"{100 * error:.2f}", f"{20 * np.log10(error):.1f}", f"{beyond}"])

    # densities relative to the input's mean density in its channel
    inside = np.abs(spectra["frequency_hz"]) <= 8.125e6
    for key in list(spectra):
        if key != "frequency_hz":
            spectra[key] = 10 * np.log10(np.maximum(spectra[key], 1e-30) / np.mean(spectra[key][inside]))
    np.savetxt(run.folder / "ofdm_spectrum.dat", np.column_stack(list(spectra.values())), header=" ".join(spectra),
               comments="", fmt="%.6g")

    text = run.header("OFDM envelope record of the envelope model, high range")
    text += [f"signal: 20 MHz, 64-point IFFT oversampled {OVERSAMPLE} times ({RATE / 1e6:.0f} MHz), 52 used subcarriers "
             f"of 16-QAM from seed {SEED}, {SYMBOLS} symbols with the cyclic prefix and a 16-sample raised-cosine edge, "
             f"{envelope.size} samples, periodic",
             f"drive: P1dB {pout_1db:.2f} dBm out at {pin_1db:.2f} dBm in; the model is run on {CURVE_POINTS} source "
             f"amplitudes up to the record's peak and applied sample by sample between them "
             f"({', '.join(map(str, runs_made))} runs to place the mean output within {TOLERANCE_DB} dB)",
             "spectrum: Hann-windowed 256-sample segments overlapping by half, 312.5 kHz bins; channel -9 to +9 MHz, "
             "adjacent bands 11 to 30 MHz either side; EVM after one complex gain, over every used subcarrier", ""]
    text += records.table(["signal", "mean pin dBm", "mean pout dBm", "mean gain dB", "PAPR in dB", "PAPR out dB",
                           "lower dBc", "upper dBc", "EVM %", "EVM dB", "beyond table"], rows)
    records.write(run.folder / "ofdm.txt", text)


if __name__ == "__main__":
    records.main(ofdm)
