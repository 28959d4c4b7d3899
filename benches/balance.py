from common import F0, pameas, report, waves

# 30 cycles from the quiescent point, the last 15 measured
data = waves("balance.txt", ["v(xh.rfoutp)", "v(xh.rfoutn)"])
time = data["time"]
window = pameas.cycle_window(time, F0, 15)
swings = [pameas.peak_swing(time, data[f"v(xh.rfout{side})"], window) for side in "pn"]
report("swing_p_v", swings[0])
report("swing_n_v", swings[1])
report("drain_imbalance_pct", pameas.imbalance_pct(*swings))
