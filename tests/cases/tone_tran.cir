* two known tones and a dc offset through a resistor, transient
V1 a 0 sin(0.2 1.0 1e9 0 0 30)
V2 b a sin(0 0.25 2e9 0 0 0)
R1 b 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 4n 0 10p
wrdata tone_tran.txt v(b) i(V1)
.endc
.end
