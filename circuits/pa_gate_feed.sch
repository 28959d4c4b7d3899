v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -120 -100 -30 -100 {lab=RFINP}
N 30 -100 100 -100 {lab=FEEDP}
N 160 -100 280 -100 {lab=GP}
N 220 -80 220 -100 {lab=GP}
N -120 100 -30 100 {lab=RFINN}
N 30 100 100 100 {lab=FEEDN}
N 160 100 280 100 {lab=GN}
N 220 80 220 100 {lab=GN}
N 220 -20 220 0 {lab=VB}
N 220 0 220 20 {lab=VB}
N -120 0 220 0 {lab=VB}
C {devices/ipin.sym} -120 -100 0 0 {name=p1 lab=RFINP}
C {devices/ipin.sym} -120 100 0 0 {name=p2 lab=RFINN}
C {devices/opin.sym} 280 -100 0 0 {name=p3 lab=GP}
C {devices/opin.sym} 280 100 0 0 {name=p4 lab=GN}
C {devices/ipin.sym} -120 0 0 0 {name=p5 lab=VB}
C {devices/iopin.sym} -120 180 0 0 {name=p6 lab=VSS}
C {devices/lab_wire.sym} 70 -100 0 0 {name=l1 sig_type=std_logic lab=FEEDP}
C {devices/lab_wire.sym} 70 100 0 0 {name=l2 sig_type=std_logic lab=FEEDN}
C {sg13g2_pr/cap_cmim.sym} 0 -100 3 0 {name=C1
model=cap_cmim
w=22.25e-6
l=22.25e-6
m=4
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 0 100 3 0 {name=C2
model=cap_cmim
w=22.25e-6
l=22.25e-6
m=4
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 130 -100 3 0 {name=R3
w=18.5e-6
l=0.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 130 100 3 0 {name=R4
w=18.5e-6
l=0.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 220 -50 2 0 {name=R1
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 220 50 0 0 {name=R2
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {3 pF in four units, about six times the class b gate} -60 -200 0 0 0.2 0.2 {}
T {15 ohm, gate common-mode loss for mu with the bonds doubled} 90 -160 0 0 0.2 0.2 {}
T {10 kohm, isolates bias from rf} 240 -50 0 0 0.2 0.2 {}
