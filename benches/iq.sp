gwalior-duo quiescent current, high range, no drive

.include $ROOT/benches/harness.spice

vboard vboard 0 {vdd}
vbias vbias 0 {vdd_bias}
vrefsup refsup 0 {vdd_bias}
iref refsup irefsrc 10u
ven en_drive 0 pwl(0 0 100n 0 101n {vdd_bias})
ren en_drive en 1k
vrange range_drive 0 {vdd_bias}
rrange range_drive range 1k
rsp inp 0 50
rsn inn 0 50
xh inp inn out vboard vbias irefsrc en range 0 pa_harness

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 3u 0 2n
let iboard = -i(vboard)
let ibias = -i(vbias)
wrdata iq.txt iboard ibias v(vboard) v(vbias) v(xh.xdut.xcore.xa0.dp) v(xh.rfoutp) v(xh.rfoutn)
.endc
.end
