v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {class b near threshold, exactly 4x class a, for its peak current} -100 100 0 0 0.2 0.2 {}
T {cascode, peak current at vcas 1.33 V, slow_hot} 400 100 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=VCAS}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=256u
ng=128
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2
l=0.13u
w=256u
ng=128
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=M3
l=0.45u
w=870u
ng=174
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 520 30 0 1 {name=l11 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 520 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M4
l=0.45u
w=870u
ng=174
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1
model=cap_cmim
w=18.25e-6
l=18.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l17 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 900 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1050 0 0 0 {name=C2
model=cap_cmim
w=18.25e-6
l=18.25e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 -30 0 1 {name=l19 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 1050 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {0.5 pF on each cascode source, differential stability above the band} 860 100 0 0 0.2 0.2 {}
