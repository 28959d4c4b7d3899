gwalior-duo model, one segment swept in input and drain amplitude

.param f0=2.44e9 phase=2.36

vdd vdd 0 {vdd}
vddb vddb 0 {vdd_bias}
vrefsup refsup 0 {vdd_bias}
iref refsup iref 10u
von on 0 {vdd_bias}
voff off 0 0
xref iref 0 pa_bias_ref

* differential peak volts at the core's pins and at the drains, one point after another;
* the bench script writes both tables
vamp amp 0 pwl(0 0 1n 0)
vdrv drv 0 pwl(0 0 1n 0)

bip inp 0 v=0.5*v(amp)*sin(6.283185307*f0*time)
bin inn 0 v=-0.5*v(amp)*sin(6.283185307*f0*time)
bdp drain_p 0 v={vdd}+0.5*v(drv)*sin(6.283185307*f0*time+phase)
bdn drain_n 0 v={vdd}-0.5*v(drv)*sin(6.283185307*f0*time+phase)

* ammeters
vinp inp pinp 0
vinn inn pinn 0
vap drain_p ap 0
van drain_n an 0
vbp drain_p bp 0
vbn drain_n bn 0
xseg pinp pinn vdd vddb 0 iref on off ap an bp bn pa_segment

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 6.4p 1n 0 6.4p
let vin = v(inp) - v(inn)
let vdrain = v(drain_p) - v(drain_n)
let iin = (i(vinp) - i(vinn)) / 2
let ia = (i(vap) - i(van)) / 2
let ib = (i(vbp) - i(vbn)) / 2
let idc = i(vap) + i(van) + i(vbp) + i(vbn)
let ivdd = -i(vdd)
let ivddb = -i(vddb)
wrdata fixture.txt vin vdrain iin ia ib idc ivdd ivddb
.endc
.end
