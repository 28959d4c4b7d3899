* series resistor and shunt capacitor, two-port sp
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 p2 25
C1 p2 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 4 1e9 4e9
wrdata divider_sp.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
