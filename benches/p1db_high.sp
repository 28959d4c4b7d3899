gwalior-duo high range compression under the stepped drive

.include $ROOT/benches/stepped_drive.spice
vrange range_drive 0 {vdd_bias}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 6.4p 237.705n 0 6.4p
let iboard = -i(vboard)
let ibias = -i(vbias)
let vsource = v(sp)-v(sn)
wrdata p1db.txt vsource v(out) iboard ibias v(vboard) v(vbias) i(v.xh.vpinp) i(v.xh.vpinn)
+ v(xh.rfoutp) v(xh.rfoutn) v(xh.netp) v(xh.netn) v(xh.vss)
+ v(xh.xdut.xcore.ga0p) v(xh.xdut.xcore.ga0n) v(xh.xdut.xcore.gb0p) v(xh.xdut.xcore.gb0n)
+ v(xh.xdut.xcore.xa0.dp) v(xh.xdut.xcore.xa0.dn) v(xh.xdut.xcore.xb0.dp) v(xh.xdut.xcore.xb0.dn)
+ v(xh.xdut.xcore.xa1.dp) v(xh.xdut.xcore.xa1.dn) v(xh.xdut.xcore.xb1.dp) v(xh.xdut.xcore.xb1.dn)
+ v(xh.xdut.xcore.vcas0) v(xh.xdut.xcore.vcas1)
+ v(xh.xnet.xchokes.xchokep.m) v(xh.xnet.xchokes.xchoken.m) v(xh.xnet.xbalp.m) v(xh.xnet.balp)
+ v(xh.xnet.xbaln.m) v(xh.xnet.baln)
+ v(xh.xdut.on0) v(xh.xdut.on1) v(xh.xdut.xcore.vmir0) v(xh.xdut.xcore.vmir1)
+ v(xh.xdut.xcore.xboost.pk0) v(xh.xdut.xcore.xboost.pk1) v(xh.xdut.xcore.xboost.sg0) v(xh.xdut.xcore.xboost.sg1)
+ v(xh.xdut.xcore.xboost.gw0) v(xh.xdut.xcore.xboost.gw1) v(xh.xdut.xcore.xboost.x0) v(xh.xdut.xcore.xboost.x1)
.endc
.end
