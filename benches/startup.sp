gwalior-duo start-up: both supplies ramp in 1 us with enable high

.include $ROOT/benches/harness.spice

vboard vboard 0 pwl(0 0 1u {vdd})
vbias vbias 0 pwl(0 0 1u {vdd_bias})
vrefsup refsup 0 pwl(0 0 1u {vdd_bias})
iref refsup irefsrc pwl(0 0 1u 10u)
ren vbias en 1k
rrange vbias range 1k
rsp inp 0 50
rsn inn 0 50
xh inp inn out vboard vbias irefsrc en range 0 pa_harness

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 11u 0 5n
let iboard = -i(vboard)
let ibias = -i(vbias)
wrdata startup.txt iboard ibias
.endc
.end
