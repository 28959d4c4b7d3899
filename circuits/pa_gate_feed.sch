v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {3 pF, about six times the class b gate} -60 100 0 0 0.2 0.2 {}
T {10 kohm, isolates bias from rf} 340 100 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=RFINP}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=RFINN}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=GP}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=GN}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=VB}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=44.5e-6
l=44.5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=RFINP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=FEEDP}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=C2
model=cap_cmim
w=44.5e-6
l=44.5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l3 sig_type=std_logic lab=RFINN}
C {devices/lab_pin.sym} 150 30 0 1 {name=l4 sig_type=std_logic lab=FEEDN}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l5 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 400 30 0 1 {name=l6 sig_type=std_logic lab=GP}
C {sg13g2_pr/rppd.sym} 550 0 0 0 {name=R2
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 550 -30 0 1 {name=l7 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 550 30 0 1 {name=l8 sig_type=std_logic lab=GN}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3
w=18.7e-6
l=0.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 170 0 1 {name=l9 sig_type=std_logic lab=FEEDP}
C {devices/lab_pin.sym} 0 230 0 1 {name=l10 sig_type=std_logic lab=GP}
C {sg13g2_pr/rppd.sym} 150 200 0 0 {name=R4
w=18.7e-6
l=0.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 150 170 0 1 {name=l11 sig_type=std_logic lab=FEEDN}
C {devices/lab_pin.sym} 150 230 0 1 {name=l12 sig_type=std_logic lab=GN}
T {15 ohm in series with each gate, enough at the lower class a gm} -60 260 0 0 0.2 0.2 {}
