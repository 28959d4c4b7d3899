* gwalior-duo bench harness: package, off-chip network, 50 ohm load and the reference

.include $ROOT/circuits/pa_network.spice
.include $ROOT/benches/package.spice
.include $ROOT/circuits/gwalior_duo.spice

* board supplies come in at VBOARD and VBIAS, the reference at IREFSRC
.subckt pa_harness INP INN OUT VBOARD VBIAS IREFSRC EN RANGE GND
xpackage VBOARD VBIAS IREFSRC GND VDD VDDB IREF VSS pa_package
xdut RFINP RFINN RFOUTP RFOUTN IREF EN RANGE VDD VDDB VSS gwalior_duo
xdrains RFOUTP RFOUTN PADP PADN pa_drain_paths

* ammeters between the output pads and the network
vpinp PADP NETP 0
vpinn PADN NETN 0
xnet INP INN RFINP RFINN NETP NETN VBOARD OUT GND pa_network
rload OUT GND 50
.ends pa_harness
