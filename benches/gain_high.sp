gwalior-duo high range small-signal gain and input match

.include $ROOT/benches/harness.spice

vboard vboard 0 {vdd}
vbias vbias 0 {vdd_bias}
vrefsup refsup 0 {vdd_bias}
iref refsup irefsrc 10u
ven en_drive 0 {vdd_bias}
ren en_drive en 1k
vrange range_drive 0 {vdd_bias}
rrange range_drive range 1k

* one volt differential, open circuit
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
xh inp inn out vboard vbias irefsrc en range 0 pa_harness

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 9 2.40e9 2.48e9
let vsource = v(sp)-v(sn)
let vinput = v(inp)-v(inn)
let iinput = (v(sp)-v(inp))/50
wrdata gain.txt vsource vinput iinput v(out)
.endc
.end
