* rc low-pass, ac written with and without a single scale
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
ac dec 1 1e7 1e9
wrdata lowpass_ac.txt v(out) v(in)
unset wr_singlescale
wrdata lowpass_ac_scales.txt v(out) v(in)
.endc
.end
