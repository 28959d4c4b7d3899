gwalior-duo bias node impedance to vss, 1 to 40 mhz, high range at rest

.include $ROOT/benches/harness.spice

vboard vboard 0 {vdd}
vbias vbias 0 {vdd_bias}
vrefsup refsup 0 {vdd_bias}
iref refsup irefsrc 10u
ven en 0 {vdd_bias}
vrange range 0 {vdd_bias}
rsp inp 0 50
rsn inn 0 50
xh inp inn out vboard vbias irefsrc en range 0 pa_harness

* test currents, one node at a time
iga 0 xh.xdut.xcore.vga0 dc 0 ac 0
igb 0 xh.xdut.xcore.vgb0 dc 0 ac 0
icas 0 xh.xdut.xcore.vcas0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vcas_rest = v(xh.xdut.xcore.vcas0)
let vga_rest = v(xh.xdut.xcore.vga0)
let vgb_rest = v(xh.xdut.xcore.vgb0)
print vcas_rest vga_rest vgb_rest
alter iga acmag=1
ac dec 10 1meg 40meg
let z = mag(v(xh.xdut.xcore.vga0))
wrdata bias_vga.txt z
alter iga acmag=0
alter igb acmag=1
ac dec 10 1meg 40meg
let z = mag(v(xh.xdut.xcore.vgb0))
wrdata bias_vgb.txt z
alter igb acmag=0
alter icas acmag=1
ac dec 10 1meg 40meg
let z = mag(v(xh.xdut.xcore.vcas0))
wrdata bias_vcas.txt z
.endc
.end
