import numpy as np

from common import pameas, report, waves

data = waves("gain.txt", ["vsource", "vinput", "iinput", "v(out)"])
frequency = data["frequency"]
band = (frequency >= 2.40e9 * (1 - 1e-9)) & (frequency <= 2.48e9 * (1 + 1e-9))
if not band.any():
    raise pameas.MeasurementError("no point between 2.40 and 2.48 GHz")

pin = pameas.available_power_dbm(np.abs(data["vsource"][band]))
pout = pameas.tone_power_dbm(np.abs(data["v(out)"][band]), 50.0)
impedance = data["vinput"][band] / data["iinput"][band]
s11 = (impedance - 100.0) / (impedance + 100.0)

report("gain_min_db", np.min(pout - pin))
report("gain_max_db", np.max(pout - pin))
report("s11_max_db", np.max(20 * np.log10(np.abs(s11))))
