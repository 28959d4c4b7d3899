* gwalior-duo top level

.subckt gwalior_duo RFINP RFINN RFOUTP RFOUTN IREF EN RANGE VDD VDDB VSS
xcore RFINP RFINN RFOUTP RFOUTN IREF ON0 ON1 OFF0 OFF1 VDD VDDB VSS pa_core
xctrl EN RANGE ON0 ON1 OFF0 OFF1 VDDB VSS pa_ctrl
.ends gwalior_duo
