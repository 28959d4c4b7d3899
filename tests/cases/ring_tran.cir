* parallel rlc tank on a 1.2 v level, kicked by 200 fc at 1 ns: envelope time constant 2rc = 1.6 ns
V1 dc 0 1.2
L1 a dc 1n
C1 a dc 4p
R1 a dc 200
I1 0 a pwl(0 0 1n 0 1.005n 10m 1.02n 10m 1.025n 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 8n 0 5p
wrdata ring_tran.txt v(a)
.endc
.end
