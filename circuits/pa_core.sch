v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {segment 0, both ranges} -80 -130 0 0 0.2 0.2 {}
T {segment 1, high range only} -80 170 0 0 0.2 0.2 {}
T {24 ohm, damps the drain common mode against the vss bonds} 1240 194 0 0 0.2 0.2 {}
T {2 pF a side, the least that holds common-mode mu with the bonds doubled} 1340 34 0 0 0.2 0.2 {}
C {pa_segment.sym} 0 0 0 0 {name=xseg0}
C {pa_segment.sym} 0 300 0 0 {name=xseg1}
C {pa_bias_ref.sym} -440 660 0 0 {name=xref}
C {devices/ipin.sym} -440 -120 0 0 {name=p1 lab=RFINP}
C {devices/ipin.sym} -440 -140 0 0 {name=p2 lab=RFINN}
C {devices/iopin.sym} 1420 -140 0 0 {name=p3 lab=RFOUTP}
C {devices/iopin.sym} 1140 -120 0 0 {name=p4 lab=RFOUTN}
C {devices/ipin.sym} -760 420 0 0 {name=p5 lab=IREF}
C {devices/ipin.sym} -760 60 0 0 {name=p6 lab=ON0}
C {devices/ipin.sym} -760 360 0 0 {name=p7 lab=ON1}
C {devices/ipin.sym} -760 80 0 0 {name=p8 lab=OFF0}
C {devices/ipin.sym} -760 380 0 0 {name=p9 lab=OFF1}
C {devices/iopin.sym} -760 -20 0 1 {name=p10 lab=VDD}
C {devices/iopin.sym} -760 0 0 1 {name=p11 lab=VDDB}
C {devices/iopin.sym} -760 660 0 1 {name=p12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 40 0 0 {name=C1
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=4
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 940 40 0 0 {name=C2
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=4
spiceprefix=X
}
C {devices/lab_wire.sym} 1000 120 0 0 {name=l2 sig_type=std_logic lab=DRAIN_MID}
C {sg13g2_pr/rppd.sym} 1090 200 0 0 {name=R1
w=20e-6
l=1.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1090 260 0 1 {name=l1 sig_type=std_logic lab=VSS}
N -440 -120 -280 -120 {}
N -280 -120 -280 240 {}
N -280 -60 -80 -60 {}
N -280 240 -80 240 {}
N -440 -140 -240 -140 {}
N -240 -140 -240 260 {}
N -240 -40 -80 -40 {}
N -240 260 -80 260 {}
N 80 -60 200 -60 {}
N 80 -20 200 -20 {}
N 80 240 200 240 {}
N 80 280 200 280 {}
N 200 -140 200 280 {}
N 200 -140 1420 -140 {}
N 80 -40 240 -40 {}
N 80 0 240 0 {}
N 80 260 240 260 {}
N 80 300 240 300 {}
N 240 -120 240 300 {}
N 240 -120 1140 -120 {}
N -760 -20 -80 -20 {}
N -600 -20 -600 280 {}
N -600 280 -80 280 {}
N -760 0 -80 0 {}
N -560 0 -560 300 {}
N -560 300 -80 300 {}
N -760 660 -520 660 {}
N -520 620 -520 660 {}
N -400 20 -80 20 {}
N -400 20 -400 320 {}
N -400 320 -80 320 {}
N -400 320 -400 660 {}
N -520 660 -400 660 {}
N -760 420 -640 420 {}
N -640 40 -640 600 {}
N -640 40 -80 40 {}
N -640 340 -80 340 {}
N -640 600 -520 600 {}
N -760 60 -80 60 {}
N -760 80 -80 80 {}
N -760 360 -80 360 {}
N -760 380 -80 380 {}
N 940 -120 940 10 {}
N 1240 -140 1240 10 {}
N 940 70 940 120 {}
N 940 120 1240 120 {}
N 1240 120 1240 70 {}
N 1090 120 1090 170 {}
N 1090 230 1090 260 {}
