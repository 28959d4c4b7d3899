gwalior-duo whole circuit: enable, then range steps and disable under a -15 dbm tone

.include $ROOT/benches/harness.spice
.param f0=2.44e9

vboard vboard 0 {vdd}
vbias vbias 0 {vdd_bias}
vrefsup refsup 0 {vdd_bias}
iref refsup irefsrc 10u

* en rises at 10 ns and falls at 1.05 us, range falls at 0.91 us and rises at 1.01 us
ven en_drive 0 pwl(0 0 10n 0 11n {vdd_bias} 1050n {vdd_bias} 1051n 0)
ren en_drive en 1k
vrange range_drive 0 pwl(0 {vdd_bias} 910n {vdd_bias} 911n 0 1010n 0 1011n {vdd_bias})
rrange range_drive range 1k

* -15 dbm available from 100 ohm differential, on once the bias has settled
vtone tone 0 pwl(0 0 840n 0 842n 1)
bsp sp 0 v=0.5*0.15906*v(tone)*sin(6.283185307*f0*time)
bsn sn 0 v=-0.5*0.15906*v(tone)*sin(6.283185307*f0*time)
rsp sp inp 50
rsn sn inn 50
xh inp inn out vboard vbias irefsrc en range 0 pa_harness

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 25.6p 1.2u 0 102.4p
let iboard = -i(vboard)
let ibias = -i(vbias)
let vsource = v(sp)-v(sn)
wrdata function.txt vsource v(out) iboard ibias
.endc
.end
