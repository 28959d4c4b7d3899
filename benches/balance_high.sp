gwalior-duo high range drain balance at one drive level near p1db

.include $ROOT/benches/harness.spice
.param f0=2.44e9

vboard vboard 0 {vdd}
vbias vbias 0 {vdd_bias}
vrefsup refsup 0 {vdd_bias}
iref refsup irefsrc 10u
ven en_drive 0 {vdd_bias}
ren en_drive en 1k
vrange range_drive 0 {vdd_bias}
rrange range_drive range 1k

* 6.6 dbm available (open-circuit peak volts), the typical p1db input
.param drive=1.9122
bsp sp 0 v=0.5*drive*sin(6.283185307*f0*time)
bsn sn 0 v=-0.5*drive*sin(6.283185307*f0*time)
rsp sp inp 50
rsn sn inn 50
xh inp inn out vboard vbias irefsrc en range 0 pa_harness

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 6.4p 12.296n 0 6.4p
wrdata balance.txt v(xh.rfoutp) v(xh.rfoutn)
.endc
.end
