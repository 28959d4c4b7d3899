* gwalior-duo package: bond wires, their inductance times scale, and the on-chip vss sheet

.subckt pa_package VBOARD VBIAS IREFSRC GND VDD VDDB IREF VSS scale=1
xbondvdd VBOARD VDD pa_bond scale={scale}
xbondvddb VBIAS VDDB pa_bond scale={scale}
xbondref IREFSRC IREF pa_bond scale={scale}
xbondvss VSSPAD GND pa_bond_vss scale={scale}

* extraction gives no inductance, so the vss sheet is estimated as the partial inductance
* of a lower-metal strip 200 um long and 200 um wide from the segments' sources to the pads
lsheet VSS VSSPAD 60p
.ends pa_package
