v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VDDB}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=IREF}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=ON0}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=ON1}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=OFF0}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=OFF1}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=VGA0}
C {devices/opin.sym} -400 -220 0 0 {name=p10 lab=VGA1}
C {devices/opin.sym} -400 -200 0 0 {name=p11 lab=VGB0}
C {devices/opin.sym} -400 -180 0 0 {name=p12 lab=VGB1}
C {devices/opin.sym} -400 -160 0 0 {name=p13 lab=VCAS0}
C {devices/opin.sym} -400 -140 0 0 {name=p14 lab=VCAS1}
T {reference} -120 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MR
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l15 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l17 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {10 uA reference, long for matching} -60 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MCR
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l19 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l20 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l21 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {self-cascode top, holds mr vds} -60 -55 0 0 0.2 0.2 {}
T {segment 0} 280 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MS0
l=4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l23 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l25 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {4x reference, 40 uA feed} 340 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MCS0
l=1u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l27 sig_type=std_logic lab=NE0}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l28 sig_type=std_logic lab=NS0}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l29 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {4x mcr, same vds as mr} 340 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=ME0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 1 {name=l31 sig_type=std_logic lab=PG0}
C {devices/lab_pin.sym} 420 130 0 1 {name=l32 sig_type=std_logic lab=NE0}
C {devices/lab_pin.sym} 380 100 0 0 {name=l33 sig_type=std_logic lab=ON0}
C {devices/lab_pin.sym} 420 100 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {enable, stops the feed} 340 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPR0
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 0 1 {name=l35 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} 420 330 0 1 {name=l36 sig_type=std_logic lab=PG0}
C {devices/lab_pin.sym} 380 300 0 0 {name=l37 sig_type=std_logic lab=PG0}
C {devices/lab_pin.sym} 420 300 0 1 {name=l38 sig_type=std_logic lab=VDDB}
T {feed input, long for low vds error} 340 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MPA0
l=2u
w=220u
ng=22
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 470 0 1 {name=l39 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} 420 530 0 1 {name=l40 sig_type=std_logic lab=VGA0}
C {devices/lab_pin.sym} 380 500 0 0 {name=l41 sig_type=std_logic lab=PG0}
C {devices/lab_pin.sym} 420 500 0 1 {name=l42 sig_type=std_logic lab=VDDB}
T {5.5x, sets 14.1 mA class a at tt} 340 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MPB0
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 670 0 1 {name=l43 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} 420 730 0 1 {name=l44 sig_type=std_logic lab=VGB0}
C {devices/lab_pin.sym} 380 700 0 0 {name=l45 sig_type=std_logic lab=PG0}
C {devices/lab_pin.sym} 420 700 0 1 {name=l46 sig_type=std_logic lab=VDDB}
T {10 uA, class b near 1 uA/um, holds the expansion down} 340 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -300 0 0 {name=MRA0
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -330 0 1 {name=l47 sig_type=std_logic lab=XA0}
C {devices/lab_pin.sym} 780 -270 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l49 sig_type=std_logic lab=VGA0}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {replica at class a density and finger width, 1:16} 700 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -100 0 0 {name=MCA0
l=0.45u
w=55u
ng=11
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -130 0 1 {name=l51 sig_type=std_logic lab=VGA0}
C {devices/lab_pin.sym} 780 -70 0 1 {name=l52 sig_type=std_logic lab=XA0}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l53 sig_type=std_logic lab=VCAS0}
C {devices/lab_pin.sym} 780 -100 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {replica at class A cascode density} 700 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=MRB0
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 70 0 1 {name=l55 sig_type=std_logic lab=VGB0}
C {devices/lab_pin.sym} 780 130 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 100 0 0 {name=l57 sig_type=std_logic lab=VGB0}
C {devices/lab_pin.sym} 780 100 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {class B replica, 0.8x core density for dibl} 700 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=MVS0
l=4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 270 0 1 {name=l59 sig_type=std_logic lab=NVS0}
C {devices/lab_pin.sym} 780 330 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 300 0 0 {name=l61 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 780 300 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {4x reference, 40 uA vcas sink} 700 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 500 0 0 {name=MVC0
l=1u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 470 0 1 {name=l63 sig_type=std_logic lab=NV0}
C {devices/lab_pin.sym} 780 530 0 1 {name=l64 sig_type=std_logic lab=NVS0}
C {devices/lab_pin.sym} 740 500 0 0 {name=l65 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 780 500 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {4x mcr, same vds as mr} 700 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 700 0 0 {name=MVE0
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 670 0 1 {name=l67 sig_type=std_logic lab=PV0}
C {devices/lab_pin.sym} 780 730 0 1 {name=l68 sig_type=std_logic lab=NV0}
C {devices/lab_pin.sym} 740 700 0 0 {name=l69 sig_type=std_logic lab=ON0}
C {devices/lab_pin.sym} 780 700 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {enable, shields the sink from vdd} 700 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -300 0 0 {name=MPVR0
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -330 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -270 0 1 {name=l72 sig_type=std_logic lab=PV0}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l73 sig_type=std_logic lab=PV0}
C {devices/lab_pin.sym} 1140 -300 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {vcas mirror input, 1:2} 1060 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -100 0 0 {name=MPV0
l=0.5u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -130 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 -70 0 1 {name=l76 sig_type=std_logic lab=VCAS0}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l77 sig_type=std_logic lab=PV0}
C {devices/lab_pin.sym} 1140 -100 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {2x, holds vcas near vdd at slow corners} 1060 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 100 0 0 {name=MD0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l79 sig_type=std_logic lab=VCAS0}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l80 sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l81 sig_type=std_logic lab=VCAS0}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {cascode vgs near class A density} 1060 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 300 0 0 {name=MDA0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 270 0 1 {name=l83 sig_type=std_logic lab=VGA0}
C {devices/lab_pin.sym} 1140 330 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l85 sig_type=std_logic lab=OFF0}
C {devices/lab_pin.sym} 1140 300 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {vga pull-down, only discharges cap} 1060 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 500 0 0 {name=MDB0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 470 0 1 {name=l87 sig_type=std_logic lab=VGB0}
C {devices/lab_pin.sym} 1140 530 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 500 0 0 {name=l89 sig_type=std_logic lab=OFF0}
C {devices/lab_pin.sym} 1140 500 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {vgb pull-down, only discharges cap} 1060 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 700 0 0 {name=MDC0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 670 0 1 {name=l91 sig_type=std_logic lab=VCAS0}
C {devices/lab_pin.sym} 1140 730 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 700 0 0 {name=l93 sig_type=std_logic lab=OFF0}
C {devices/lab_pin.sym} 1140 700 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {vcas pull-down, hv for vdd} 1060 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 -300 0 0 {name=R0
w=1e-6
l=62e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1480 -330 0 1 {name=l95 sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 1480 -270 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {16 kohm, class A drain near 0.45 V at tt} 1420 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 -100 0 0 {name=CA0
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -130 0 1 {name=l97 sig_type=std_logic lab=VGA0}
C {devices/lab_pin.sym} 1480 -70 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {4 pF decoupling} 1420 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 100 0 0 {name=CB0
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 70 0 1 {name=l99 sig_type=std_logic lab=VGB0}
C {devices/lab_pin.sym} 1480 130 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {4 pF decoupling} 1420 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 300 0 0 {name=CC0
model=cap_cmim
w=82e-6
l=82e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 270 0 1 {name=l101 sig_type=std_logic lab=VCAS0}
C {devices/lab_pin.sym} 1480 330 0 1 {name=l102 sig_type=std_logic lab=CASCODE_DAMP0}
T {10 pF decoupling, cascode gates} 1420 345 0 0 0.2 0.2 {}
T {segment 1} 1780 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -300 0 0 {name=MS1
l=4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l103 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l105 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {4x reference, 40 uA feed} 1840 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=MCS1
l=1u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l107 sig_type=std_logic lab=NE1}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=l108 sig_type=std_logic lab=NS1}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l109 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {4x mcr, same vds as mr} 1840 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=ME1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l111 sig_type=std_logic lab=PG1}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l112 sig_type=std_logic lab=NE1}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l113 sig_type=std_logic lab=ON1}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {enable, stops the feed} 1840 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 300 0 0 {name=MPR1
l=2u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l115 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l116 sig_type=std_logic lab=PG1}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l117 sig_type=std_logic lab=PG1}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l118 sig_type=std_logic lab=VDDB}
T {feed input, long for low vds error} 1840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 500 0 0 {name=MPA1
l=2u
w=220u
ng=22
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 470 0 1 {name=l119 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} 1920 530 0 1 {name=l120 sig_type=std_logic lab=VGA1}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l121 sig_type=std_logic lab=PG1}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l122 sig_type=std_logic lab=VDDB}
T {5.5x, sets 14.1 mA class a at tt} 1840 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 700 0 0 {name=MPB1
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l123 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l124 sig_type=std_logic lab=VGB1}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l125 sig_type=std_logic lab=PG1}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l126 sig_type=std_logic lab=VDDB}
T {10 uA, class b near 1 uA/um, holds the expansion down} 1840 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -300 0 0 {name=MRA1
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -330 0 1 {name=l127 sig_type=std_logic lab=XA1}
C {devices/lab_pin.sym} 2280 -270 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 -300 0 0 {name=l129 sig_type=std_logic lab=VGA1}
C {devices/lab_pin.sym} 2280 -300 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {replica at class a density and finger width, 1:16} 2200 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 -100 0 0 {name=MCA1
l=0.45u
w=55u
ng=11
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -130 0 1 {name=l131 sig_type=std_logic lab=VGA1}
C {devices/lab_pin.sym} 2280 -70 0 1 {name=l132 sig_type=std_logic lab=XA1}
C {devices/lab_pin.sym} 2240 -100 0 0 {name=l133 sig_type=std_logic lab=VCAS1}
C {devices/lab_pin.sym} 2280 -100 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {replica at class A cascode density} 2200 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 100 0 0 {name=MRB1
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 70 0 1 {name=l135 sig_type=std_logic lab=VGB1}
C {devices/lab_pin.sym} 2280 130 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 100 0 0 {name=l137 sig_type=std_logic lab=VGB1}
C {devices/lab_pin.sym} 2280 100 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {class B replica, 0.8x core density for dibl} 2200 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 300 0 0 {name=MVS1
l=4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 270 0 1 {name=l139 sig_type=std_logic lab=NVS1}
C {devices/lab_pin.sym} 2280 330 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 300 0 0 {name=l141 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2280 300 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {4x reference, 40 uA vcas sink} 2200 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 500 0 0 {name=MVC1
l=1u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 470 0 1 {name=l143 sig_type=std_logic lab=NV1}
C {devices/lab_pin.sym} 2280 530 0 1 {name=l144 sig_type=std_logic lab=NVS1}
C {devices/lab_pin.sym} 2240 500 0 0 {name=l145 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2280 500 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {4x mcr, same vds as mr} 2200 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 700 0 0 {name=MVE1
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 670 0 1 {name=l147 sig_type=std_logic lab=PV1}
C {devices/lab_pin.sym} 2280 730 0 1 {name=l148 sig_type=std_logic lab=NV1}
C {devices/lab_pin.sym} 2240 700 0 0 {name=l149 sig_type=std_logic lab=ON1}
C {devices/lab_pin.sym} 2280 700 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {enable, shields the sink from vdd} 2200 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -300 0 0 {name=MPVR1
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 -330 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2640 -270 0 1 {name=l152 sig_type=std_logic lab=PV1}
C {devices/lab_pin.sym} 2600 -300 0 0 {name=l153 sig_type=std_logic lab=PV1}
C {devices/lab_pin.sym} 2640 -300 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {vcas mirror input, 1:2} 2560 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -100 0 0 {name=MPV1
l=0.5u
w=80u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 -130 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2640 -70 0 1 {name=l156 sig_type=std_logic lab=VCAS1}
C {devices/lab_pin.sym} 2600 -100 0 0 {name=l157 sig_type=std_logic lab=PV1}
C {devices/lab_pin.sym} 2640 -100 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {2x, holds vcas near vdd at slow corners} 2560 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 100 0 0 {name=MD1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 70 0 1 {name=l159 sig_type=std_logic lab=VCAS1}
C {devices/lab_pin.sym} 2640 130 0 1 {name=l160 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 2600 100 0 0 {name=l161 sig_type=std_logic lab=VCAS1}
C {devices/lab_pin.sym} 2640 100 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {cascode vgs near class A density} 2560 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 300 0 0 {name=MDA1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 270 0 1 {name=l163 sig_type=std_logic lab=VGA1}
C {devices/lab_pin.sym} 2640 330 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2600 300 0 0 {name=l165 sig_type=std_logic lab=OFF1}
C {devices/lab_pin.sym} 2640 300 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {vga pull-down, only discharges cap} 2560 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 500 0 0 {name=MDB1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 470 0 1 {name=l167 sig_type=std_logic lab=VGB1}
C {devices/lab_pin.sym} 2640 530 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2600 500 0 0 {name=l169 sig_type=std_logic lab=OFF1}
C {devices/lab_pin.sym} 2640 500 0 1 {name=l170 sig_type=std_logic lab=VSS}
T {vgb pull-down, only discharges cap} 2560 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 700 0 0 {name=MDC1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2640 670 0 1 {name=l171 sig_type=std_logic lab=VCAS1}
C {devices/lab_pin.sym} 2640 730 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2600 700 0 0 {name=l173 sig_type=std_logic lab=OFF1}
C {devices/lab_pin.sym} 2640 700 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {vcas pull-down, hv for vdd} 2560 745 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2980 -300 0 0 {name=R1
w=1e-6
l=62e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2980 -330 0 1 {name=l175 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 2980 -270 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {16 kohm, class A drain near 0.45 V at tt} 2920 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2980 -100 0 0 {name=CA1
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 -130 0 1 {name=l177 sig_type=std_logic lab=VGA1}
C {devices/lab_pin.sym} 2980 -70 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {4 pF decoupling} 2920 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2980 100 0 0 {name=CB1
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 70 0 1 {name=l179 sig_type=std_logic lab=VGB1}
C {devices/lab_pin.sym} 2980 130 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {4 pF decoupling} 2920 145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2980 300 0 0 {name=CC1
model=cap_cmim
w=82e-6
l=82e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2980 270 0 1 {name=l181 sig_type=std_logic lab=VCAS1}
C {devices/lab_pin.sym} 2980 330 0 1 {name=l182 sig_type=std_logic lab=CASCODE_DAMP1}
T {10 pF decoupling, cascode gates} 2920 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 500 0 0 {name=R2
w=4e-6
l=4.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1480 470 0 1 {name=l183 sig_type=std_logic lab=CASCODE_DAMP0}
C {devices/lab_pin.sym} 1480 530 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {300 ohm, damps the cascode gates in common mode} 1420 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2980 500 0 0 {name=R3
w=4e-6
l=4.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2980 470 0 1 {name=l185 sig_type=std_logic lab=CASCODE_DAMP1}
C {devices/lab_pin.sym} 2980 530 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {300 ohm, damps the cascode gates in common mode} 2920 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPU0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 870 0 1 {name=l300 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} 380 900 0 0 {name=l301 sig_type=std_logic lab=ON0}
C {devices/lab_pin.sym} 420 930 0 1 {name=l302 sig_type=std_logic lab=PG0}
C {devices/lab_pin.sym} 420 900 0 1 {name=l303 sig_type=std_logic lab=VDDB}
T {turns the feed mirror off fast} 340 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 900 0 0 {name=MPU1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l310 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l311 sig_type=std_logic lab=ON1}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l312 sig_type=std_logic lab=PG1}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l313 sig_type=std_logic lab=VDDB}
T {turns the feed mirror off fast} 1840 945 0 0 0.2 0.2 {}
