* The cells of bench p1db_high
* pa_core, extracted by the project
* pa_core
.subckt pa_core RFINP RFINN RFOUTP RFOUTN IREF ON0 ON1 OFF0 OFF1 VDD VDDB VSS
.ends
