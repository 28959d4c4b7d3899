v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {drain rectifier} 60 -470 0 0 0.2 0.2 {}
T {30 um, gate on the opposite drain, no threshold lost} 380 -346 0 0 0.2 0.2 {}
T {switch drive} -180 -250 0 0 0.2 0.2 {}
T {2 um, opens the switch before mdc grounds the gate} -250 -206 0 1 0.2 0.2 {}
T {8 um, beats msu while pk is high} -250 -86 0 1 0.2 0.2 {}
T {40 um, parts pk from a disabled gate} 240 -226 0 0 0.2 0.2 {}
T {mirror tie} 300 -250 0 0 0.2 0.2 {}
T {40 um, settles the gate on vmir after enable} 460 -176 0 0 0.2 0.2 {}
T {leaks the boost back to vmir} 460 -156 0 0 0.2 0.2 {}
T {holds mw near threshold} 190 36 0 1 0.2 0.2 {}
T {0.1 to 0.7 uA} 190 156 0 1 0.2 0.2 {}
T {clamp} 520 -30 0 0 0.2 0.2 {}
T {240 um, vcas near cg plus a threshold} 520 -6 0 0 0.2 0.2 {}
T {clamp gate} 700 -300 0 0 0.2 0.2 {}
T {vdd when disabled, no leakage into a grounded gate} 690 -206 0 1 0.2 0.2 {}
T {1/10 um, under 2 uA} 940 -226 0 0 0.2 0.2 {}
T {an hv and an lv threshold, under vdd less a threshold at tt and fast} 800 -96 0 0 0.2 0.2 {}
T {cuts the stack when disabled} 800 124 0 0 0.2 0.2 {}
C {devices/iopin.sym} -420 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -420 -420 0 0 {name=p2 lab=VDDB}
C {devices/iopin.sym} -420 -400 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -420 -380 0 0 {name=p4 lab=ON}
C {devices/ipin.sym} -420 -360 0 0 {name=p5 lab=OFF}
C {devices/ipin.sym} -420 -340 0 0 {name=p6 lab=VMIR}
C {devices/iopin.sym} -420 -320 0 0 {name=p7 lab=DP}
C {devices/iopin.sym} -420 -300 0 0 {name=p8 lab=DN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -320 0 0 {name=MRP
l=0.45u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -320 0 1 {name=MRN
l=0.45u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -380 0 0 {name=l1 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l2 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 60 -320 0 0 {name=l3 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 380 -320 0 1 {name=l4 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 170 -320 0 1 {name=l5 sig_type=std_logic lab=PK}
C {devices/lab_pin.sym} 270 -320 0 0 {name=l6 sig_type=std_logic lab=PK}
C {devices/lab_wire.sym} 270 -260 0 0 {name=l7 sig_type=std_logic lab=PK}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -180 0 0 {name=MS
l=0.45u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -180 0 1 {name=l8 sig_type=std_logic lab=PK}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -180 0 0 {name=MSU
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 50 -180 0 1 {name=l9 sig_type=std_logic lab=PK}
C {devices/lab_pin.sym} -60 -180 0 0 {name=l10 sig_type=std_logic lab=ON}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -60 0 0 {name=MSD
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -60 -60 0 0 {name=l11 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 50 -60 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 0 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 100 -120 0 0 {name=l14 sig_type=std_logic lab=SG}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -120 0 0 {name=MW
l=0.45u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -180 0 0 {name=l15 sig_type=std_logic lab=VMIR}
C {devices/lab_pin.sym} 480 -120 0 1 {name=l16 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l17 sig_type=std_logic lab=GW}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 20 0 0 {name=MR
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 390 20 0 1 {name=l18 sig_type=std_logic lab=VCAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 140 0 0 {name=MI
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 140 0 0 {name=l19 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} 390 140 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 200 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 340 80 0 1 {name=l22 sig_type=std_logic lab=GW}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -120 0 1 {name=MC
l=0.45u
w=240u
ng=48
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -180 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/opin.sym} 640 -60 0 0 {name=p9 lab=VCAS}
C {devices/lab_wire.sym} 760 -25 0 0 {name=l90 sig_type=std_logic lab=K1}
C {devices/lab_wire.sym} 760 80 0 0 {name=l91 sig_type=std_logic lab=K2}
C {devices/lab_wire.sym} 720 -150 0 0 {name=l25 sig_type=std_logic lab=CG}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -200 0 0 {name=MCU
l=2u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -250 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 810 -200 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l28 sig_type=std_logic lab=ON}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -200 0 0 {name=MCD
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -250 0 0 {name=l29 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} 950 -200 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l31 sig_type=std_logic lab=OFF}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -100 0 0 {name=MK1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 810 -100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 20 0 0 {name=MK2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 810 20 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 140 0 0 {name=MKE
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 140 0 0 {name=l34 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 810 140 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 120 -380 120 -350 {}
N 320 -380 320 -350 {}
N 60 -320 80 -320 {}
N 360 -320 380 -320 {}
N 120 -320 170 -320 {}
N 270 -320 320 -320 {}
N 120 -290 120 -260 {}
N 320 -290 320 -260 {}
N 0 -260 120 -260 {}
N 120 -260 220 -260 {}
N 220 -260 320 -260 {}
N 220 -260 220 -210 {}
N 220 -180 270 -180 {}
N 220 -150 220 -60 {}
N 0 -210 0 -260 {}
N 0 -180 50 -180 {}
N -60 -180 -40 -180 {}
N 0 -150 0 -120 {}
N 0 -120 0 -90 {}
N 0 -120 140 -120 {}
N 140 -120 140 -180 {}
N 140 -180 180 -180 {}
N -60 -60 -40 -60 {}
N 0 -60 50 -60 {}
N 0 -30 0 0 {}
N 440 -180 440 -150 {}
N 440 -120 480 -120 {}
N 380 -120 400 -120 {}
N 440 -90 440 -60 {}
N 220 -60 340 -60 {}
N 340 -60 440 -60 {}
N 440 -60 560 -60 {}
N 560 -60 640 -60 {}
N 340 -60 340 -10 {}
N 340 20 390 20 {}
N 340 50 340 80 {}
N 300 20 300 80 {}
N 300 80 340 80 {}
N 340 80 340 110 {}
N 280 140 300 140 {}
N 340 140 390 140 {}
N 340 170 340 200 {}
N 560 -180 560 -150 {}
N 560 -90 560 -60 {}
N 520 -120 560 -120 {}
N 600 -120 680 -120 {}
N 680 -120 680 -150 {}
N 680 -150 760 -150 {}
N 760 -170 760 -150 {}
N 760 -150 900 -150 {}
N 900 -170 900 -150 {}
N 760 -250 760 -230 {}
N 760 -200 810 -200 {}
N 700 -200 720 -200 {}
N 900 -250 900 -230 {}
N 900 -200 950 -200 {}
N 840 -200 860 -200 {}
N 760 -150 760 -140 {}
N 760 -140 760 -130 {}
N 720 -100 720 -140 {}
N 720 -140 760 -140 {}
N 760 -100 810 -100 {}
N 760 -70 760 -40 {}
N 760 -40 760 -10 {}
N 720 20 720 -40 {}
N 720 -40 760 -40 {}
N 760 20 810 20 {}
N 760 50 760 110 {}
N 700 140 720 140 {}
N 760 140 810 140 {}
N 760 170 760 200 {}
