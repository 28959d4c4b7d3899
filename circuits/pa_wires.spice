* gwalior-duo estimated wire and pad loads on the core's pins, dropped once the core is drawn

.subckt pa_wires RFINP RFINN RFOUTP RFOUTN VSS

* input bus to eight coupling capacitors, and pad
cinp RFINP VSS 100f
cinn RFINN VSS 100f

* drain bus across four cascode pairs, and pad
coutp RFOUTP VSS 150f
coutn RFOUTN VSS 150f

.ends pa_wires
