from common import pameas, report, waves

data = waves("iq.txt", ["iboard", "ibias", "v(vboard)", "v(vbias)"])
time = data["time"]
window = pameas.Window(2.5e-6, 3.0e-6, 500)


def mean(name):
    return pameas.window_mean(time, data[name], window)


iboard, ibias = mean("iboard"), mean("ibias")
report("iq_ma", 1e3 * (iboard + ibias))
report("pq_mw", 1e3 * pameas.dc_power([(mean("v(vboard)"), iboard), (mean("v(vbias)"), ibias)]))
report("va_drain_v", mean("v(xh.xdut.xcore.xa0.dp)"))
report("voutp_v", mean("v(xh.rfoutp)"))
report("voutn_v", mean("v(xh.rfoutn)"))
