from common import F0, pameas, report, waves

data = waves("function.txt", ["vsource", "v(out)", "iboard", "ibias"])
time = data["time"]


def gain(stop):
    window = pameas.cycle_window(time, F0, 30, stop=stop)
    source = abs(pameas.tone_phasor(time, data["vsource"], window, F0))
    output = abs(pameas.tone_phasor(time, data["v(out)"], window, F0))
    return pameas.tone_power_dbm(output, 50.0) - pameas.available_power_dbm(source)


def current_ma(stop):
    window = pameas.cycle_window(time, F0, 30, stop=stop)
    return 1e3 * sum(pameas.window_mean(time, data[name], window) for name in ("iboard", "ibias"))


high = gain(0.9e-6)
report("gain_db", high)
report("iq_high_ma", current_ma(0.9e-6))
report("low_step_db", high - gain(1.0e-6))
report("iq_low_ma", current_ma(1.0e-6))
report("idis_ua", 1e3 * current_ma(1.2e-6))
