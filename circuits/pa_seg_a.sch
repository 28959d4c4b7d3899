v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 120 -30 120 -120 {lab=OUTP}
N 120 -120 800 -120 {lab=OUTP}
N 680 -30 680 -90 {lab=OUTN}
N 680 -90 800 -90 {lab=OUTN}
N 120 30 120 90 {lab=DP}
N 680 30 680 90 {lab=DN}
N 120 60 220 60 {lab=DP}
N 680 60 580 60 {lab=DN}
N 120 150 120 200 {lab=VSS}
N 680 150 680 200 {lab=VSS}
N 220 120 220 200 {lab=VSS}
N 580 120 580 200 {lab=VSS}
N 120 200 680 200 {lab=VSS}
N 400 200 400 240 {lab=VSS}
N -60 120 80 120 {lab=INP}
N -60 300 760 300 {lab=INN}
N 760 300 760 120 {lab=INN}
N 760 120 720 120 {lab=INN}
N 80 0 40 0 {lab=VCAS}
N 220 60 320 60 {lab=DP}
N 580 60 480 60 {lab=DN}
N 320 120 320 300 {lab=INN}
N 480 120 480 280 {lab=INP}
N 480 280 0 280 {lab=INP}
N 0 280 0 120 {lab=INP}
N 720 0 760 0 {lab=VCAS}
C {devices/ipin.sym} -60 120 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -60 300 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 800 -120 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} 800 -90 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -60 -60 0 0 {name=p5 lab=VCAS}
C {devices/iopin.sym} 400 240 1 0 {name=p6 lab=VSS}
C {devices/lab_pin.sym} 40 0 0 0 {name=l1 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 760 0 0 1 {name=l2 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} -60 -60 0 1 {name=l3 sig_type=std_logic lab=VCAS}
C {devices/lab_wire.sym} 170 60 0 0 {name=l8 sig_type=std_logic lab=DP}
C {devices/lab_wire.sym} 630 60 0 1 {name=l9 sig_type=std_logic lab=DN}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=M3
l=0.45u
w=870u
ng=174
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 1 {name=M4
l=0.45u
w=870u
ng=174
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 0 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=M1
l=0.13u
w=64u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 120 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 1 {name=M2
l=0.13u
w=64u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 120 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 220 90 0 0 {name=C1
model=cap_cmim
w=9.1e-6
l=9.1e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 580 90 0 0 {name=C2
model=cap_cmim
w=9.1e-6
l=9.1e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 480 90 2 1 {name=C3
model=cap_cmim
w=4.15e-6
l=4.15e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 320 90 2 1 {name=C4
model=cap_cmim
w=4.15e-6
l=4.15e-6
m=1
spiceprefix=X
}
T {cascode, peak current at vcas 1.33 V, slow_hot} -60 -180 0 0 0.2 0.2 {}
T {class a, 3.5 mA at 55 uA/um, narrow so 4x class b keeps the gain} -60 170 0 0 0.2 0.2 {}
T {c1, c2: 0.125 pF, stability above the band} 140 215 0 0 0.2 0.2 {}
T {c3, c4: neutralise the cs gate-drain, 26 fF, 88% of its 30 fF with wiring} 140 330 0 0 0.2 0.2 {}
