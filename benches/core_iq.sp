pa_core quiescent current, both segments on, no drive

.include $ROOT/circuits/pa_network.spice

vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd_bias}
iref vddb iref 10u
von on 0 {vdd_bias}
voff off 0 0

* inputs: series inductors into the 50 ohm halves of the source
xlinp inp rfinp pa_ind l=7.0n
xlinn inn rfinn pa_ind l=7.0n
rsp inp 0 50
rsn inn 0 50

* outputs: chokes from the supply, ac-coupled 50 ohm loads
xchokep vdd rfoutp pa_ind l=1.35n
xchoken vdd rfoutn pa_ind l=1.35n
cblkp rfoutp loadp 10p
cblkn rfoutn loadn 10p
rloadp loadp 0 50
rloadn loadn 0 50

xdut rfinp rfinn rfoutp rfoutn iref on on off off vdd vddb 0 pa_core

.control
set num_threads=1
tran 1n 3u 0 2n
meas tran ivdd avg i(vvdd) from=2.5u to=3u
meas tran ivddb avg i(vvddb) from=2.5u to=3u
let iq = -1e3 * (ivdd + ivddb)
echo "iq_ma = $&iq"
.endc
.end
