gwalior-duo whole circuit: enable, range steps and disable under -15 dbm tone bursts

.include $ROOT/benches/harness.spice
.param f0=2.44e9

vboard vboard 0 {vdd}
vbias vbias 0 {vdd_bias}
vrefsup refsup 0 {vdd_bias}
iref refsup irefsrc 10u

* en rises at 10 ns and falls at 2.21 us, range falls at 0.81 us and rises at 1.41 us
ven en_drive 0 pwl(0 0 10n 0 11n {vdd_bias} 2210n {vdd_bias} 2211n 0)
ren en_drive en 1k
vrange range_drive 0 pwl(0 {vdd_bias} 810n {vdd_bias} 811n 0 1410n 0 1411n {vdd_bias})
rrange range_drive range 1k

* -15 dbm available from 100 ohm differential in bursts of 13 cycles every 61 cycles (25 ns),
* from the enable edge until en falls; a continuous tone would cost four times the cpu
vburst burst 0 pulse(0 1 10n 0.819672n 0.819672n 3.688525n 25n)
vgate gate 0 pwl(0 1 2210n 1 2210.1n 0)
bsp sp 0 v=0.5*0.15906*v(burst)*v(gate)*sin(6.283185307*f0*time)
bsn sn 0 v=-0.5*0.15906*v(burst)*v(gate)*sin(6.283185307*f0*time)
rsp sp inp 50
rsn sn inn 50
xh inp inn out vboard vbias irefsrc en range 0 pa_harness

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 25.6p 2.61u 0 204.8p
let iboard = -i(vboard)
let ibias = -i(vbias)
let vsource = v(sp)-v(sn)
wrdata function.txt vsource v(out) iboard ibias
.endc
.end
