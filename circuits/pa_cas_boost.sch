v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -420 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -420 -420 0 0 {name=p2 lab=VDDB}
C {devices/iopin.sym} -420 -400 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -420 -380 0 0 {name=p4 lab=ON}
C {devices/ipin.sym} -420 -360 0 0 {name=p5 lab=OFF}
C {devices/ipin.sym} -420 -340 0 0 {name=p6 lab=VMIR}
C {devices/iopin.sym} -420 -320 0 0 {name=p7 lab=DP}
C {devices/iopin.sym} -420 -300 0 0 {name=p8 lab=DN}
C {devices/opin.sym} -420 -280 0 0 {name=p9 lab=VCAS}
C {devices/ipin.sym} -420 -260 0 0 {name=p10 lab=PV}
T {drain rectifier} 0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -360 0 0 {name=MRP
l=0.45u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -410 0 0 {name=l1 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 80 -310 0 0 {name=l2 sig_type=std_logic lab=PK}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l3 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 110 -360 0 1 {name=l4 sig_type=std_logic lab=PK}
T {30 um, gate on the opposite drain, no threshold lost} 130 -366 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -200 0 0 {name=MRN
l=0.45u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l5 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l6 sig_type=std_logic lab=PK}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l7 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 110 -200 0 1 {name=l8 sig_type=std_logic lab=PK}
T {same, other drain} 130 -206 0 0 0.2 0.2 {}
T {switch} 500 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -360 0 0 {name=MS
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -410 0 0 {name=l9 sig_type=std_logic lab=PK}
C {devices/lab_pin.sym} 580 -310 0 0 {name=l10 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l11 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 610 -360 0 1 {name=l12 sig_type=std_logic lab=PK}
T {6 um, limits the rectifier's current to what the bleeder sinks} 630 -366 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -200 0 0 {name=MSU
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l13 sig_type=std_logic lab=PK}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l14 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l15 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 610 -200 0 1 {name=l16 sig_type=std_logic lab=PK}
T {2 um, opens the switch before mdc grounds the gate} 630 -206 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -40 0 0 {name=MSD
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -90 0 0 {name=l17 sig_type=std_logic lab=SG}
C {devices/lab_pin.sym} 580 10 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l19 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 610 -40 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {8 um, beats msu while pk is high} 630 -46 0 0 0.2 0.2 {}
T {mirror tie} 1000 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -360 0 0 {name=MW
l=0.45u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -410 0 0 {name=l21 sig_type=std_logic lab=VMIR}
C {devices/lab_pin.sym} 1080 -310 0 0 {name=l22 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1020 -360 0 0 {name=l23 sig_type=std_logic lab=GW}
C {devices/lab_pin.sym} 1110 -360 0 1 {name=l24 sig_type=std_logic lab=VCAS}
T {40 um, settles the gate on vmir after enable} 1130 -366 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -200 0 0 {name=MR
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l25 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l26 sig_type=std_logic lab=GW}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l27 sig_type=std_logic lab=GW}
C {devices/lab_pin.sym} 1110 -200 0 1 {name=l28 sig_type=std_logic lab=VCAS}
T {holds mw near threshold} 1130 -206 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 -40 0 0 {name=MI
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -90 0 0 {name=l29 sig_type=std_logic lab=GW}
C {devices/lab_pin.sym} 1080 10 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -40 0 0 {name=l31 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} 1110 -40 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {0.1 to 0.7 uA} 1130 -46 0 0 0.2 0.2 {}
T {target} 1500 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -360 0 0 {name=MPX
l=0.5u
w=30u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -410 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -310 0 0 {name=l34 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1520 -360 0 0 {name=l35 sig_type=std_logic lab=PV}
C {devices/lab_pin.sym} 1610 -360 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {3/4 of mpvr, 30 uA from the reference} 1630 -366 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -200 0 0 {name=MT
l=0.45u
w=0.65u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l37 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l38 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l39 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1610 -200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {cascode replica at 46 uA/um, sets vcas} 1630 -206 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1580 -40 0 0 {name=RK
w=1e-6
l=17e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1580 -90 0 0 {name=l41 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1580 10 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {4.5 kohm, 0.14 V knee at 30 uA, lv gates under 1.65 V at slow_hot} 1620 -46 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 120 0 0 {name=MXD
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 70 0 0 {name=l43 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l45 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 1610 120 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {holds x low when disabled} 1630 114 0 0 0.2 0.2 {}
T {bleeder} 2000 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2060 -360 0 0 {name=MB
l=0.45u
w=120u
ng=24
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -410 0 0 {name=l47 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 2080 -310 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -360 0 0 {name=l49 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2110 -360 0 1 {name=l50 sig_type=std_logic lab=VCAS}
T {120 um, holds vcas within 50 mV of the target against ms} 2130 -366 0 0 0.2 0.2 {}
N 80 -390 80 -410 {}
N 80 -330 80 -310 {}
N 40 -360 20 -360 {}
N 80 -360 110 -360 {}
N 80 -230 80 -250 {}
N 80 -170 80 -150 {}
N 40 -200 20 -200 {}
N 80 -200 110 -200 {}
N 580 -390 580 -410 {}
N 580 -330 580 -310 {}
N 540 -360 520 -360 {}
N 580 -360 610 -360 {}
N 580 -230 580 -250 {}
N 580 -170 580 -150 {}
N 540 -200 520 -200 {}
N 580 -200 610 -200 {}
N 580 -70 580 -90 {}
N 580 -10 580 10 {}
N 540 -40 520 -40 {}
N 580 -40 610 -40 {}
N 1080 -390 1080 -410 {}
N 1080 -330 1080 -310 {}
N 1040 -360 1020 -360 {}
N 1080 -360 1110 -360 {}
N 1080 -230 1080 -250 {}
N 1080 -170 1080 -150 {}
N 1040 -200 1020 -200 {}
N 1080 -200 1110 -200 {}
N 1080 -70 1080 -90 {}
N 1080 -10 1080 10 {}
N 1040 -40 1020 -40 {}
N 1080 -40 1110 -40 {}
N 1580 -390 1580 -410 {}
N 1580 -330 1580 -310 {}
N 1540 -360 1520 -360 {}
N 1580 -360 1610 -360 {}
N 1580 -230 1580 -250 {}
N 1580 -170 1580 -150 {}
N 1540 -200 1520 -200 {}
N 1580 -200 1610 -200 {}
N 1580 -70 1580 -90 {}
N 1580 -10 1580 10 {}
N 1580 90 1580 70 {}
N 1580 150 1580 170 {}
N 1540 120 1520 120 {}
N 1580 120 1610 120 {}
N 2080 -390 2080 -410 {}
N 2080 -330 2080 -310 {}
N 2040 -360 2020 -360 {}
N 2080 -360 2110 -360 {}
