import numpy as np

from common import pameas, report, waves

data = waves("load.txt", ["zdiff"])
frequency = data["frequency"]
band = (frequency >= 2.40e9 * (1 - 1e-9)) & (frequency <= 2.48e9 * (1 + 1e-9))
if np.count_nonzero(band) < 2:
    raise pameas.MeasurementError("fewer than two points between 2.40 and 2.48 GHz")

impedance = data["zdiff"][band]
resistance = pameas.parallel_resistance(impedance)
resonant = -(1 / impedance).imag / (2 * np.pi * frequency[band])

report("r_min_ohm", resistance.min())
report("r_max_ohm", resistance.max())

# differential drain capacitance that the network resonates at 2.44 GHz
report("c_resonant_pf", 1e12 * resonant[np.argmin(np.abs(frequency[band] - 2.44e9))])
