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

* open-circuit peak volts of each level, written by python3 benches/stepped.py
vamp amp 0 pwl(0n 0.0894427 16.3934n 0.0894427 17.2131n 0.448275 32.7869n 0.448275 33.6066n 0.564345 53.2787n 0.564345 54.0984n 0.710469 81.9672n 0.710469 82.7869n 0.894427 110.656n 0.894427 111.475n 1.12602 139.344n 1.12602 140.164n 1.41757 168.033n 1.41757 168.852n 1.78462 188.525n 1.78462 189.344n 2.2467 204.918n 2.2467 205.738n 2.82843 221.311n 2.82843 222.131n 3.56078 237.705n 3.56078)
bsp sp 0 v=0.5*v(amp)*sin(6.283185307*f0*time)
bsn sn 0 v=-0.5*v(amp)*sin(6.283185307*f0*time)
rsp sp inp 50
rsn sn inn 50
xh inp inn out vboard vbias irefsrc en range 0 pa_harness
