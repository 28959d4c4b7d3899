v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference} -240 -240 0 0 0.2 0.2 {}
T {self-cascode top, holds mr vds} 125 -106 0 0 0.2 0.2 {}
T {10 uA reference, long for matching} 75 34 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 0 0 {name=MCR
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 70 -100 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 40 0 0 {name=MR
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/ipin.sym} -240 -160 0 0 {name=p1 lab=IREF}
C {devices/lab_wire.sym} 0 -30 0 0 {name=l2 sig_type=std_logic lab=NR}
C {devices/iopin.sym} -240 120 0 1 {name=p2 lab=VSS}
N 0 -100 70 -100 {}
N 0 40 0 70 {}
N -240 -160 0 -160 {}
N 0 -160 0 -130 {}
N -80 -160 -80 40 {}
N -80 40 -40 40 {}
N -80 -100 -40 -100 {}
N 0 -70 0 10 {}
N 0 70 0 120 {}
N 0 120 -240 120 {}
