import numpy as np

from common import pameas, report, waves
from stepped import REQUIRED, levels

# sg13_lv gate oxide limit, SG13G2 process specification, Section 2.1
LV_GATE_MAX_V = 1.65

table = levels(waves("p1db.txt", REQUIRED))
pin, pout = table["pin"], table["pout"]
pin_1db, pout_1db = pameas.p1db(pin, pout)


def at_p1db(name):
    return pameas.value_at_pin(pin, table[name], pin_1db)


report("p1db_dbm", pout_1db)
report("p1db_pin_dbm", pin_1db)
report("gain_ss_db", pout[0] - pin[0])
report("gain_expansion_db", pameas.gain_expansion(pin, pout))
report("pae_p1db_pct", at_p1db("pae"))
report("pae_backoff_pct", pameas.value_at_backoff(pin, pout, table["pae"])[1])
for name in ("swing_p", "swing_n", "vgs", "vgd", "vdg", "vds", "hv_gate"):
    report(name + ("_v" if name.startswith("swing") else "_peak_v"), at_p1db(name))
for name in ("vcs_a", "vcs_b"):
    report(name + "_min_v", at_p1db(name))
report("vcas_v", at_p1db("vcas"))

# every level up to the first one past p1db must have been read with its cascode gate settled
reached = int(np.searchsorted(pin, pin_1db)) + 1
report("vcas_drift_mv", 1e3 * table["vcas_drift"][:reached].max())
report("pin_safe_dbm", min(pameas.pin_within(pin, table[name], LV_GATE_MAX_V) for name in ("vgs", "vgd", "vds")))
swings = [at_p1db("swing_p"), at_p1db("swing_n")]
report("drain_imbalance_pct", 100 * (max(swings) / min(swings) - 1))

# output network at the p1db drive, shares of what the drains give at the fundamental
drain = at_p1db("drain_mw")
report("drain_mw", drain)
for name in ("choke", "balun", "load"):
    report(f"{name}_share_pct", 100 * at_p1db(f"{name}_mw") / drain)
