v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 120 -30 120 -120 {lab=OUTP}
N 120 -120 640 -120 {lab=OUTP}
N 520 -30 520 -90 {lab=OUTN}
N 520 -90 640 -90 {lab=OUTN}
N 120 30 120 90 {lab=DP}
N 520 30 520 90 {lab=DN}
N 120 60 170 60 {lab=DP}
N 170 60 220 60 {lab=DP}
N 520 60 470 60 {lab=DN}
N 470 60 420 60 {lab=DN}
N 120 150 120 200 {lab=VSS}
N 520 150 520 200 {lab=VSS}
N 220 120 220 200 {lab=VSS}
N 420 120 420 200 {lab=VSS}
N 120 200 520 200 {lab=VSS}
N 320 200 320 240 {lab=VSS}
N -60 120 40 120 {lab=INP}
N 40 120 80 120 {lab=INP}
N -60 300 430 300 {lab=INN}
N 430 300 600 300 {lab=INN}
N 600 300 600 120 {lab=INN}
N 600 120 560 120 {lab=INN}
N 40 120 40 250 {lab=INP}
N 40 250 210 250 {lab=INP}
N 270 250 470 250 {lab=DN}
N 470 250 470 60 {lab=DN}
N 430 300 430 275 {lab=INN}
N 370 275 170 275 {lab=DP}
N 170 275 170 60 {lab=DP}
N 80 0 40 0 {lab=VCAS}
N 560 0 600 0 {lab=VCAS}
C {devices/ipin.sym} -60 120 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -60 300 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 640 -120 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} 640 -90 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -60 -60 0 0 {name=p5 lab=VCAS}
C {devices/iopin.sym} 320 240 1 0 {name=p6 lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l1 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 600 0 0 1 {name=l2 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -60 -60 0 1 {name=l3 sig_type=std_logic lab=VCAS}
C {devices/lab_wire.sym} 170 60 0 0 {name=l8 sig_type=std_logic lab=DP}
C {devices/lab_wire.sym} 470 60 0 1 {name=l9 sig_type=std_logic lab=DN}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M3
l=0.45u
w=870u
ng=174
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 0 0 1 {name=M4
l=0.45u
w=870u
ng=174
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=M1
l=0.13u
w=256u
ng=128
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 120 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 120 0 1 {name=M2
l=0.13u
w=256u
ng=128
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 120 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 220 90 0 0 {name=C1
model=cap_cmim
w=18.25e-6
l=18.25e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 420 90 0 0 {name=C2
model=cap_cmim
w=18.25e-6
l=18.25e-6
m=1
spiceprefix=X
}
T {cascode, peak current at vcas 1.33 V, slow_hot} -60 -180 0 0 0.2 0.2 {}
T {class b near threshold, exactly 4x class a, for its peak current} -60 170 0 0 0.2 0.2 {}
T {0.5 pF, stability above the band} 240 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 250 3 0 {name=C3
model=cap_cmim
w=4.15e-6
l=4.15e-6
m=4
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 400 275 1 0 {name=C4
model=cap_cmim
w=4.15e-6
l=4.15e-6
m=4
spiceprefix=X
}
T {neutralisation, four 26 fF units across, as wide as class b} -60 330 0 0 0.2 0.2 {}
