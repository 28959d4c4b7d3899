gwalior-duo kicked drains at the quiescent point, differential then common mode, both ranges

.include $ROOT/circuits/pa_network.spice
.include $ROOT/benches/package.spice
.include $ROOT/circuits/gwalior_duo.spice

vboard vboard 0 {vdd}
vbias vbias 0 {vdd_bias}
vrefsup refsup 0 {vdd_bias}
iref refsup irefsrc 10u
ven en_drive 0 {vdd_bias}
ren en_drive en 1k
vrange range_drive 0 dc {vdd_bias}
rrange range_drive range 1k

* whole stage as in use, with the source idle
.param package=1
rsp inp 0 50
rsn inn 0 50
xpackage vboard vbias irefsrc 0 vdd vddb iref vss pa_package scale={package}
xdut rfinp rfinn rfoutp rfoutn iref en range vdd vddb vss gwalior_duo
xdrains rfoutp rfoutn padp padn pa_drain_paths
xnet inp inn rfinp rfinn padp padn vboard out 0 pa_network
rload out 0 50

* 150 fc into each drain in 30 ps: opposite signs at 2 ns, the same sign at 12 ns
ikickp 0 rfoutp pwl(0 0 2n 0 2.005n 5m 2.03n 5m 2.035n 0 12n 0 12.005n 5m 12.03n 5m 12.035n 0)
ikickn 0 rfoutn pwl(0 0 2n 0 2.005n -5m 2.03n -5m 2.035n 0 12n 0 12.005n 5m 12.03n 5m 12.035n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 22n 0 2p
let vdiff = v(rfoutp)-v(rfoutn)
let vcommon = (v(rfoutp)+v(rfoutn))/2
wrdata kick_high.txt vdiff vcommon
alter vrange dc=0
tran 1p 22n 0 2p
let vdiff = v(rfoutp)-v(rfoutn)
let vcommon = (v(rfoutp)+v(rfoutn))/2
wrdata kick_low.txt vdiff vcommon
.endc
.end
