gwalior-duo output network, parallel resistance at the drains with the core removed

.include $ROOT/circuits/pa_network.spice
.include $ROOT/benches/package.spice

vboard vboard 0 {vdd}
vbias vbias 0 {vdd_bias}

* the reference goes with the core
xpackage vboard vbias 0 0 vdd vddb iref vss pa_package
xdrains rfoutp rfoutn padp padn pa_drain_paths
xnet inp inn rfinp rfinn padp padn vboard out 0 pa_network
rload out 0 50

* input side as the 100 ohm source leaves it
rsp inp 0 50
rsn inn 0 50

* one ampere into rfoutp and out of rfoutn, so v(rfoutp)-v(rfoutn) is the impedance
iport rfoutn rfoutp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 9 2.40e9 2.48e9
let zdiff = v(rfoutp)-v(rfoutn)
wrdata load.txt zdiff
.endc
.end
