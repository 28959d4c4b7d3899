* gwalior-duo package: bond wires, their inductance times scale, and the on-chip vss and drain paths

.include $ROOT/build/layout/pa_paths.spice

.subckt pa_package VBOARD VBIAS IREFSRC GND VDD VDDB IREF VSS scale=1
xbondvdd VBOARD VDD pa_bond scale={scale}
xbondvddb VBIAS VDDB pa_bond scale={scale}
xbondref IREFSRC IREF pa_bond scale={scale}
xbondvss VSSPAD GND pa_bond_vss scale={scale}

* extraction gives no inductance, so the vss path from the segments' sources to the pads
* carries the partial inductance of its drawn bars, which does not scale with the bonds
lvsspath VSS VSSPAD {l_vss}
.ends pa_package

* drawn drain path of each output, from the core's drains to the output pads
.subckt pa_drain_paths RFOUTP RFOUTN PADP PADN
ldrainp RFOUTP PADP {l_drain}
ldrainn RFOUTN PADN {l_drain}
.ends pa_drain_paths
