gwalior-duo high range compression, eleven drive levels of 40 cycles

.include $ROOT/benches/stepped_drive.spice
vrange range_drive 0 {vdd_bias}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 6.4p 180.328n 0 6.4p
let iboard = -i(vboard)
let ibias = -i(vbias)
let vsource = v(sp)-v(sn)
wrdata p1db.txt vsource v(out) iboard ibias v(vboard) v(vbias) v(xh.rfoutp) v(xh.rfoutn)
+ v(xh.xdut.xcore.ga0p) v(xh.xdut.xcore.ga0n) v(xh.xdut.xcore.gb0p) v(xh.xdut.xcore.gb0n)
+ v(xh.xdut.xcore.xa0.dp) v(xh.xdut.xcore.xa0.dn) v(xh.xdut.xcore.xb0.dp) v(xh.xdut.xcore.xb0.dn)
+ v(xh.vss) v(xh.xdut.xcore.vcas0)
.endc
.end
