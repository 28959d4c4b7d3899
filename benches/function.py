import numpy as np

from common import F0, pameas, report, waves

EN_RISE, RANGE_FALL, RANGE_RISE, EN_FALL, STOP = 10e-9, 810e-9, 1410e-9, 2210e-9, 2610e-9

# a burst every 25 ns from the enable edge: 2 cycles of rise, 9 flat, 2 of fall;
# the gain is read over the last 6 flat cycles
BURST_PERIOD = 25e-9
BURST_SKIP = 5
BURST_MEASURED = 6
SETTLED_BURSTS = 4

data = waves("function.txt", ["vsource", "v(out)", "iboard", "ibias"])
time = data["time"]


def track(start, stop):
    bursts = np.arange(start, stop - 1e-12, BURST_PERIOD)
    return pameas.gain_track(time, data["vsource"], data["v(out)"], F0, bursts + BURST_SKIP / F0, BURST_MEASURED)


def current_ma(start, stop):
    window = pameas.Window(start, stop, 1)
    return 1e3 * sum(pameas.window_mean(time, data[name], window) for name in ("iboard", "ibias"))


# each span's settled gain from its last bursts, checked against the bursts before them
enabled = track(EN_RISE, RANGE_FALL)
low = track(RANGE_FALL, RANGE_RISE)
restored = track(RANGE_RISE, EN_FALL)
high = pameas.settled_gain(enabled, SETTLED_BURSTS)
low_gain = pameas.settled_gain(low, SETTLED_BURSTS)
pameas.settled_gain(restored, SETTLED_BURSTS)

report("gain_db", high)
report("iq_high_ma", current_ma(RANGE_FALL - BURST_PERIOD, RANGE_FALL))
report("low_step_db", high - low_gain)
report("iq_low_ma", current_ma(RANGE_RISE - BURST_PERIOD, RANGE_RISE))
report("idis_ua", 1e3 * current_ma(STOP - BURST_PERIOD, STOP))
report("settle_en_ns", 1e9 * pameas.settling_time(enabled, EN_RISE, high))
report("settle_range_low_ns", 1e9 * pameas.settling_time(low, RANGE_FALL, low_gain))
report("settle_range_high_ns", 1e9 * pameas.settling_time(restored, RANGE_RISE, high))
