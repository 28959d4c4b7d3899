import numpy as np

from common import pameas, report, waves

data = waves("sp.txt")
s4 = pameas.s_matrix(data, 4)
worst = pameas.mu_min(data["frequency"], s4)
report("mu_min", worst.mu)
report("mu_min_ghz", worst.frequency / 1e9)

# each mode on its own, for the datasheet
differential, _, _, common = pameas.mixed_mode(s4)
report("mu_differential_min", np.min(pameas.mu(differential)))
report("mu_common_min", np.min(pameas.mu(common)))
