v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 2020 -480 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 1350 -160 0 1 {name=p2 lab=VDDB}
C {devices/iopin.sym} 660 -60 0 1 {name=p3 lab=VSS}
C {devices/ipin.sym} 640 -400 0 0 {name=p4 lab=ON}
C {devices/ipin.sym} 2450 -230 0 0 {name=p5 lab=OFF}
C {devices/ipin.sym} 1350 -470 0 0 {name=p6 lab=VMIR}
C {devices/iopin.sym} -20 -700 0 1 {name=p7 lab=DP}
C {devices/iopin.sym} 260 -700 0 0 {name=p8 lab=DN}
C {devices/opin.sym} 3050 -340 0 0 {name=p9 lab=VCAS}
C {devices/ipin.sym} 1890 -420 0 0 {name=p10 lab=PV}
T {drain rectifier} -20 -760 0 0 0.2 0.2 {}
T {switch} 640 -760 0 0 0.2 0.2 {}
T {mirror tie} 1340 -760 0 0 0.2 0.2 {}
T {target} 1890 -760 0 0 0.2 0.2 {}
T {bleeder} 2790 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -580 0 1 {name=MRP
l=0.45u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {30 um, gate on the opposite drain, no threshold lost} -80 -586 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -580 0 0 {name=MRN
l=0.45u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {same, other drain} 320 -586 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -400 0 0 {name=MS
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {6 um, limits the rectifier's current to what the bleeder sinks} 960 -406 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -460 0 0 {name=MSU
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {2 um, opens the switch before mdc grounds the gate} 620 -466 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -340 0 0 {name=MSD
l=0.45u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {8 um, beats msu while pk is high} 620 -346 0 1 0.2 0.2 {}
C {devices/lab_wire.sym} 470 -520 0 0 {name=l1 sig_type=std_logic lab=PK}
C {devices/lab_wire.sym} 810 -400 0 0 {name=l2 sig_type=std_logic lab=SG}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MW
l=0.45u
w=40u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {40 um, settles the gate on vmir after enable} 1500 -406 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -280 0 0 {name=MR
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {holds mw near threshold} 1500 -286 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -160 0 0 {name=MI
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {0.1 to 0.7 uA} 1500 -166 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1380 -240 0 0 {name=l3 sig_type=std_logic lab=GW}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -420 0 0 {name=MPX
l=0.5u
w=30u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {3/4 of mpvr, 30 uA from the reference} 2050 -426 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 -230 0 0 {name=MT
l=0.45u
w=0.65u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {cascode replica at 46 uA/um, sets vcas} 2100 -236 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1970 -120 0 0 {name=RK
w=1e-6
l=17e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {4.5 kohm, 0.14 V knee at 30 uA, lv gates under 1.65 V at slow_hot} 2090 -126 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -230 0 0 {name=MXD
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {holds x low when disabled} 2600 -236 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2040 -230 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1970 -170 0 0 {name=l5 sig_type=std_logic lab=RS}
C {devices/lab_wire.sym} 2130 -290 0 0 {name=l6 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 -290 0 0 {name=MB
l=0.45u
w=120u
ng=24
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {120 um, holds vcas within 50 mV of the target against ms} 2950 -296 0 0 0.2 0.2 {}
N 20 -580 20 -550 {}
N 220 -580 220 -550 {}
N 20 -550 20 -520 {}
N 220 -550 220 -520 {}
N 20 -610 20 -660 {}
N 20 -660 20 -700 {}
N 20 -700 -20 -700 {}
N 220 -610 220 -640 {}
N 220 -640 220 -700 {}
N 220 -700 260 -700 {}
N 60 -580 60 -640 {}
N 60 -640 220 -640 {}
N 180 -580 180 -660 {}
N 180 -660 20 -660 {}
N 20 -520 220 -520 {}
N 220 -520 720 -520 {}
N 720 -520 880 -520 {}
N 720 -520 720 -490 {}
N 720 -460 720 -490 {}
N 720 -430 720 -400 {}
N 720 -400 720 -370 {}
N 720 -340 720 -310 {}
N 720 -310 720 -60 {}
N 680 -460 680 -400 {}
N 680 -400 680 -340 {}
N 680 -400 640 -400 {}
N 720 -400 840 -400 {}
N 880 -520 880 -430 {}
N 880 -400 880 -430 {}
N 880 -370 880 -340 {}
N 1420 -430 1420 -470 {}
N 1420 -470 1350 -470 {}
N 1420 -400 1420 -370 {}
N 1420 -370 1420 -340 {}
N 1420 -340 1420 -310 {}
N 1420 -280 1420 -310 {}
N 1420 -250 1420 -220 {}
N 1420 -220 1420 -190 {}
N 1380 -400 1380 -280 {}
N 1380 -280 1380 -220 {}
N 1380 -220 1420 -220 {}
N 1380 -160 1350 -160 {}
N 1420 -160 1420 -130 {}
N 1420 -130 1420 -60 {}
N 1970 -420 1970 -450 {}
N 1970 -450 1970 -480 {}
N 1970 -480 2020 -480 {}
N 1930 -420 1890 -420 {}
N 1970 -390 1970 -290 {}
N 1970 -290 1970 -260 {}
N 1970 -230 2040 -230 {}
N 1970 -200 1970 -150 {}
N 1970 -90 1970 -60 {}
N 1890 -340 1890 -230 {}
N 1890 -230 1930 -230 {}
N 1970 -290 2520 -290 {}
N 2520 -290 2520 -260 {}
N 2480 -230 2450 -230 {}
N 2520 -230 2520 -200 {}
N 2520 -200 2520 -60 {}
N 2520 -290 2830 -290 {}
N 2870 -290 2870 -320 {}
N 2870 -320 2870 -340 {}
N 2870 -260 2870 -60 {}
N 880 -340 1420 -340 {}
N 1420 -340 1890 -340 {}
N 1890 -340 2870 -340 {}
N 2870 -340 3050 -340 {}
N 660 -60 720 -60 {}
N 720 -60 1420 -60 {}
N 1420 -60 1970 -60 {}
N 1970 -60 2520 -60 {}
N 2520 -60 2870 -60 {}
