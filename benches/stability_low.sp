gwalior-duo low range stability, four ports at the pins, 0.1 to 10 ghz

.include $ROOT/circuits/pa_network.spice
.include $ROOT/benches/package.spice
.include $ROOT/circuits/gwalior_duo.spice

vboard vboard 0 {vdd}
vbias vbias 0 {vdd_bias}
vrefsup refsup 0 {vdd_bias}
iref refsup irefsrc 10u
ven en_drive 0 {vdd_bias}
ren en_drive en 1k
vrange range_drive 0 0
rrange range_drive range 1k

* package and chokes as in use, the rest of the network replaced by the ports
.param package=1
xpackage vboard vbias irefsrc 0 vdd vddb iref vss pa_package scale={package}
xchokes vboard padp padn pa_chokes
xdut rfinp rfinn rfoutp rfoutn iref en range vdd vddb vss gwalior_duo
xdrains rfoutp rfoutn padp padn pa_drain_paths

* measurement bias tees: dc blocks between ports and pins
v1 port1 0 dc 0 ac 1 portnum 1 z0 50
v2 port2 0 dc 0 ac 1 portnum 2 z0 50
v3 port3 0 dc 0 ac 1 portnum 3 z0 50
v4 port4 0 dc 0 ac 1 portnum 4 z0 50
cblock1 port1 rfinp 1n
cblock2 port2 rfinn 1n
cblock3 port3 padp 1n
cblock4 port4 padn 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 40 1e8 1e10
wrdata sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4
+ S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
