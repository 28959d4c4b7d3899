from common import pameas, report, waves

data = waves("startup.txt", ["iboard", "ibias"])
time = data["time"]
window = pameas.Window(10.5e-6, 11.0e-6, 500)
current = sum(pameas.window_mean(time, data[name], window) for name in ("iboard", "ibias"))
report("iq_ma", 1e3 * current)
