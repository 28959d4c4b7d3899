* gwalior-duo bench harness: package, off-chip network, 50 ohm load and the reference

.include $ROOT/circuits/pa_network.spice
.include $ROOT/benches/package.spice
.include $ROOT/circuits/gwalior_duo.spice

* board supplies come in at VBOARD and VBIAS, the reference at IREFSRC
.subckt pa_harness INP INN OUT VBOARD VBIAS IREFSRC EN RANGE GND
xpackage VBOARD VBIAS IREFSRC GND VDD VDDB IREF VSS pa_package
xdut RFINP RFINN RFOUTP RFOUTN IREF EN RANGE VDD VDDB VSS gwalior_duo
xnet INP INN RFINP RFINN RFOUTP RFOUTN VBOARD OUT GND pa_network
rload OUT GND 50
.ends pa_harness
