* stepped drive shared by the high and low range decks, which set RANGE

.include $ROOT/benches/harness.spice
.param f0=2.44e9

vboard vboard 0 {vdd}
vbias vbias 0 {vdd_bias}
vrefsup refsup 0 {vdd_bias}
iref refsup irefsrc 10u
ven en_drive 0 {vdd_bias}
ren en_drive en 1k
rrange range_drive range 1k

* open-circuit peak volts for -20, -14, -10, then -6 to 12 dBm available in 2 dB steps
vamp amp 0 pwl(0 0.089443 16.3934n 0.089443 17.2131n 0.17846 32.7869n 0.17846 33.6066n 0.28284
+ 49.1803n 0.28284 50n 0.44828 65.5738n 0.44828 66.3934n 0.56435 81.9672n 0.56435 82.7869n 0.71047
+ 98.3607n 0.71047 99.1803n 0.89443 114.754n 0.89443 115.574n 1.126 131.148n 1.126 131.967n 1.4176
+ 147.541n 1.4176 148.361n 1.7846 163.934n 1.7846 164.754n 2.2467 180.328n 2.2467 181.148n 2.8284
+ 196.721n 2.8284 197.541n 3.5608)
bsp sp 0 v=0.5*v(amp)*sin(6.283185307*f0*time)
bsn sn 0 v=-0.5*v(amp)*sin(6.283185307*f0*time)
rsp sp inp 50
rsn sn inn 50
xh inp inn out vboard vbias irefsrc en range 0 pa_harness
