v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cascode gate bias} -60 -500 0 0 0.2 0.2 {}
T {vcas mirror input, 1:2} -75 -346 0 1 0.2 0.2 {}
T {enable, shields the sink from vdd} 125 -106 0 0 0.2 0.2 {}
T {4x mcr, same vds as mr} 125 34 0 0 0.2 0.2 {}
T {4x reference, 40 uA vcas sink} 75 174 0 0 0.2 0.2 {}
T {2x, holds vmir near vdd at slow corners} 555 -346 0 0 0.2 0.2 {}
T {cascode vgs near class A density} 605 -106 0 0 0.2 0.2 {}
T {16 kohm, class A drain near 0.45 V at tt} 615 34 0 0 0.2 0.2 {}
T {gate bias feed} 840 -500 0 0 0.2 0.2 {}
T {turns the feed mirror off fast} 890 -304 0 1 0.2 0.2 {}
T {feed input, long for low vds error} 1165 -346 0 1 0.2 0.2 {}
T {enable, stops the feed} 1365 -106 0 0 0.2 0.2 {}
T {4x mcr, same vds as mr} 1365 34 0 0 0.2 0.2 {}
T {4x reference, 40 uA feed} 1315 174 0 0 0.2 0.2 {}
T {class a replica} 1700 -500 0 0 0.2 0.2 {}
T {5.5x, sets 14.1 mA class a at tt} 1835 -346 0 0 0.2 0.2 {}
T {replica at class a cascode density} 1700 -106 0 1 0.2 0.2 {}
T {replica at class a density and finger width, 1:16} 1750 76 0 1 0.2 0.2 {}
T {class b replica} 2180 -500 0 0 0.2 0.2 {}
T {10 uA, class b near 1 uA/um, holds the expansion down} 2315 -346 0 0 0.2 0.2 {}
T {class B replica, 0.8x core density for dibl} 2315 -106 0 0 0.2 0.2 {}
T {pull-downs and decoupling} 2600 -500 0 0 0.2 0.2 {}
T {vgb pull-down, only discharges cap} 2670 -64 0 0 0.2 0.2 {}
T {1 pF, the 10 uA feed settles it in 100 ns} 2980 -106 0 0 0.2 0.2 {}
T {vga pull-down, only discharges cap} 3310 -64 0 0 0.2 0.2 {}
T {4 pF decoupling} 3620 -106 0 0 0.2 0.2 {}
T {vcas pull-down, hv for the boosted gate} 3950 -64 0 0 0.2 0.2 {}
T {10 pF decoupling, cascode gates} 4260 -106 0 0 0.2 0.2 {}
T {300 ohm, damps the cascode gates in common mode} 4315 34 0 0 0.2 0.2 {}
C {devices/iopin.sym} -420 -440 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -420 -420 0 0 {name=p2 lab=VDDB}
C {devices/iopin.sym} -420 -400 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -420 -380 0 0 {name=p4 lab=IREF}
C {devices/ipin.sym} -420 -360 0 0 {name=p5 lab=ON}
C {devices/ipin.sym} -420 -340 0 0 {name=p6 lab=OFF}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -340 0 1 {name=MPVR
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 -100 0 0 {name=MVE
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 70 -100 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 40 0 0 {name=MVC
l=1u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 70 40 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 180 0 0 {name=MVS
l=4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 0 -220 0 0 {name=l3 sig_type=std_logic lab=PV}
C {devices/lab_wire.sym} 0 -30 0 0 {name=l4 sig_type=std_logic lab=NV}
C {devices/lab_wire.sym} 0 110 0 0 {name=l5 sig_type=std_logic lab=NVS}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l6 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} -40 40 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -340 0 0 {name=MPV
l=0.5u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -100 0 0 {name=MD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 550 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 480 40 0 0 {name=RD
w=1e-6
l=62e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_wire.sym} 480 -30 0 0 {name=l9 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 0 -440 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -340 0 0 {name=MPU
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -340 0 0 {name=l11 sig_type=std_logic lab=ON}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -340 0 1 {name=MPR
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -100 0 0 {name=ME
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1310 -100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 40 0 0 {name=MCS
l=1u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1310 40 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 180 0 0 {name=MS
l=4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1240 -220 0 0 {name=l14 sig_type=std_logic lab=PG}
C {devices/lab_wire.sym} 1240 -30 0 0 {name=l15 sig_type=std_logic lab=NE}
C {devices/lab_wire.sym} 1240 110 0 0 {name=l16 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l17 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1200 40 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -340 0 0 {name=MPA
l=2u
w=220u
ng=22
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 -100 0 0 {name=MCA
l=0.45u
w=55u
ng=11
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1830 -100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 40 0 1 {name=MRA
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_wire.sym} 1760 -30 0 0 {name=l20 sig_type=std_logic lab=XA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -340 0 0 {name=MPB
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -100 0 0 {name=MRB
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -440 0 0 {name=l21 sig_type=std_logic lab=VDDB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -100 0 0 {name=MDB
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l22 sig_type=std_logic lab=OFF}
C {sg13g2_pr/cap_cmim.sym} 2900 -100 0 0 {name=CB
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -100 0 0 {name=MDA
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3260 -100 0 0 {name=l23 sig_type=std_logic lab=OFF}
C {sg13g2_pr/cap_cmim.sym} 3540 -100 0 0 {name=CA
model=cap_cmim
w=26e-6
l=26e-6
m=4
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3920 -100 0 0 {name=MDC
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3900 -100 0 0 {name=l24 sig_type=std_logic lab=OFF}
C {sg13g2_pr/cap_cmim.sym} 4180 -100 0 0 {name=CC
model=cap_cmim
w=27.33e-6
l=27.33e-6
m=9
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 4180 40 0 0 {name=RC
w=4e-6
l=4.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_wire.sym} 4180 -30 0 0 {name=l25 sig_type=std_logic lab=CASCODE_DAMP}
C {devices/lab_pin.sym} 0 300 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 3740 -220 0 0 {name=p7 lab=VGA}
C {devices/opin.sym} 3100 -190 0 0 {name=p8 lab=VGB}
C {devices/opin.sym} 4380 -250 0 0 {name=p9 lab=VCAS}
C {devices/opin.sym} 1000 -250 0 0 {name=p10 lab=VMIR}
C {devices/opin.sym} -420 -320 0 0 {name=p11 lab=PV}
N 0 -340 0 -370 {}
N 0 -100 70 -100 {}
N 0 40 70 40 {}
N 0 180 0 210 {}
N 0 -440 0 -370 {}
N 0 -310 0 -130 {}
N 0 -70 0 10 {}
N 0 70 0 150 {}
N 0 210 0 300 {}
N -40 40 -40 180 {}
N 480 -340 480 -370 {}
N 480 -100 550 -100 {}
N 40 -340 440 -340 {}
N 80 -340 80 -280 {}
N 80 -280 0 -280 {}
N 480 -440 480 -370 {}
N 480 -310 480 -130 {}
N 440 -100 440 -190 {}
N 440 -190 480 -190 {}
N 480 -70 480 10 {}
N 480 70 480 300 {}
N 0 -440 480 -440 {}
N 900 -340 900 -370 {}
N 1240 -340 1240 -370 {}
N 1240 -100 1310 -100 {}
N 1240 40 1310 40 {}
N 1240 180 1240 210 {}
N 900 -440 900 -370 {}
N 900 -310 900 -280 {}
N 900 -280 1240 -280 {}
N 1240 -440 1240 -370 {}
N 1240 -310 1240 -130 {}
N 1240 -70 1240 10 {}
N 1240 70 1240 150 {}
N 1240 210 1240 300 {}
N 1200 40 1200 180 {}
N 1760 -340 1760 -370 {}
N 1760 -100 1830 -100 {}
N 1760 40 1760 70 {}
N 1760 -440 1760 -370 {}
N 1760 -310 1760 -130 {}
N 1760 -70 1760 10 {}
N 1760 70 1760 300 {}
N 1280 -340 1720 -340 {}
N 1320 -340 1320 -280 {}
N 1320 -280 1240 -280 {}
N 2240 -340 2240 -370 {}
N 2240 -100 2240 -70 {}
N 2240 -440 2240 -370 {}
N 2240 -310 2240 -130 {}
N 2240 -70 2240 300 {}
N 2200 -100 2200 -160 {}
N 2200 -160 2240 -160 {}
N 1320 -280 2200 -280 {}
N 2200 -280 2200 -340 {}
N 900 -440 2240 -440 {}
N 2660 -100 2660 -70 {}
N 2660 -190 2660 -130 {}
N 2660 -70 2660 300 {}
N 2900 -190 2900 -130 {}
N 2900 -70 2900 300 {}
N 3300 -100 3300 -70 {}
N 3300 -220 3300 -130 {}
N 3300 -70 3300 300 {}
N 3540 -220 3540 -130 {}
N 3540 -70 3540 300 {}
N 3940 -100 3940 -70 {}
N 3940 -250 3940 -130 {}
N 3940 -70 3940 300 {}
N 4180 -250 4180 -130 {}
N 4180 -70 4180 10 {}
N 4180 70 4180 300 {}
N 1760 -220 3740 -220 {}
N 1920 -220 1920 40 {}
N 1920 40 1800 40 {}
N 2240 -190 3100 -190 {}
N 480 -250 1000 -250 {}
N 1000 -250 1720 -250 {}
N 3940 -250 4380 -250 {}
N 1720 -250 1720 -100 {}
N 0 300 4180 300 {}
