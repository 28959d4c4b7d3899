gwalior-duo model, small-signal networks around the segments at 2.40 to 2.48 ghz

.include $ROOT/circuits/pa_network.spice
.include $ROOT/benches/package.spice
.include $ROOT/circuits/gwalior_duo.spice

vrefsup refsup 0 {vdd_bias}
von on 0 {vdd_bias}
voff off 0 0

* drain load in each range: stage at its quiescent point, source terminated,
* a differential test current into the drains
.subckt model_load RANGE
vrefsup refsup 0 {vdd_bias}
vboard vboard 0 {vdd}
vbias vbias 0 {vdd_bias}
iref refsup irefsrc 10u
ven en 0 {vdd_bias}
rsp inp 0 50
rsn inn 0 50
xpackage vboard vbias irefsrc 0 vdd vddb iref vss pa_package
xdut rfinp rfinn rfoutp rfoutn iref en RANGE vdd vddb vss gwalior_duo
xdrains rfoutp rfoutn padp padn pa_drain_paths
xnet inp inn rfinp rfinn padp padn vboard out 0 pa_network
rload out 0 50
itestp 0 rfoutp dc 0 ac 1
itestn rfoutn 0 dc 0 ac 1
.ends model_load
xloadhigh on model_load
xloadlow off model_load

* input network seen from the core's pins: open-circuit voltage for a 1 v
* differential source, and the impedance with the source at rest
.subckt model_source drive=0 test=0
xnet inp inn rfinp rfinn rfoutp rfoutn vboard out 0 pa_network
vboard vboard 0 {vdd}
rload out 0 50
vsp sp 0 dc 0 ac {0.5*drive}
vsn sn 0 dc 0 ac {0.5*drive} 180
rsp sp inp 50
rsn sn inn 50
itestp 0 rfinp dc 0 ac {test}
itestn rfinn 0 dc 0 ac {test}
.ends model_source
xthevenin model_source drive=1 test=0
xsourcez model_source drive=0 test=1

* core input admittance in each range, pins driven by 1 v differential
.subckt model_input RANGE
vrefsup refsup 0 {vdd_bias}
vdd vdd 0 {vdd}
vddb vddb 0 {vdd_bias}
iref refsup iref 10u
ven en 0 {vdd_bias}
vpinp rfinp 0 dc 0 ac 0.5
vpinn rfinn 0 dc 0 ac 0.5 180
xdut rfinp rfinn vdd vdd iref en RANGE vdd vddb 0 gwalior_duo
.ends model_input
xinhigh on model_input
xinlow off model_input

* one segment, drains held at the supply, inputs driven by 1 v differential
vfdd fdd 0 {vdd}
vfddb fddb 0 {vdd_bias}
ifref refsup firef 10u
xfref firef 0 pa_bias_ref
vfinp finp 0 dc 0 ac 0.5
vfinn finn 0 dc 0 ac 0.5 180
vfap fdd fap 0
vfan fdd fan 0
vfbp fdd fbp 0
vfbn fdd fbn 0
xseg finp finn fdd fddb 0 firef on off fap fan fbp fbn pa_segment

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let rdc_board = -i(v.xloadhigh.vboard)
let rdc_drop = v(xloadhigh.vboard) - (v(xloadhigh.rfoutp) + v(xloadhigh.rfoutn)) / 2 + v(xloadhigh.vss)
echo "board_a = $&rdc_board" > model_dc.txt
echo "drop_v = $&rdc_drop" >> model_dc.txt
ac lin 3 2.40e9 2.48e9
let zload_high = v(xloadhigh.rfoutp) - v(xloadhigh.rfoutn)
let zload_low = v(xloadlow.rfoutp) - v(xloadlow.rfoutn)
let hout_high = v(xloadhigh.out) / zload_high
let hout_low = v(xloadlow.out) / zload_low
let vthevenin = v(xthevenin.rfinp) - v(xthevenin.rfinn)
let zsource = v(xsourcez.rfinp) - v(xsourcez.rfinn)
let yin_high = (i(v.xinhigh.vpinn) - i(v.xinhigh.vpinp)) / 2
let yin_low = (i(v.xinlow.vpinn) - i(v.xinlow.vpinp)) / 2
let yseg_in = (i(vfinn) - i(vfinp)) / 2
let yseg_a = (i(vfap) - i(vfan)) / 2
let yseg_b = (i(vfbp) - i(vfbn)) / 2
wrdata model_networks.txt zload_high zload_low hout_high hout_low vthevenin zsource
+ yin_high yin_low yseg_in yseg_a yseg_b
.endc
.end
