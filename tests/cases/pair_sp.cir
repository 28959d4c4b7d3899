* differential pair of series resistors with a bridge and shunt capacitors, four-port sp
V1 inp 0 dc 0 ac 1 portnum 1 z0 50
V2 inn 0 dc 0 ac 1 portnum 2 z0 50
V3 outp 0 dc 0 ac 1 portnum 3 z0 50
V4 outn 0 dc 0 ac 1 portnum 4 z0 50
RP inp outp 25
RN inn outn 25
RX outp outn 100
CP outp 0 1p
CN outn 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 3 1e9 3e9
wrdata pair_sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
