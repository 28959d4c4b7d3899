v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {gate feeds} -60 -200 0 0 0.2 0.2 {}
T {segments} 380 -200 0 0 0.2 0.2 {}
T {20 ohm, damps the drain common mode against the vss bonds} 1240 194 0 0 0.2 0.2 {}
T {3 pF a side, class b harmonic return and common-mode damping} 1340 34 0 0 0.2 0.2 {}
T {bias} -500 760 0 0 0.2 0.2 {}
C {pa_gate_feed.sym} 0 0 0 0 {name=xfa0}
C {pa_gate_feed.sym} 0 200 0 0 {name=xfa1}
C {pa_gate_feed.sym} 0 400 0 0 {name=xfb0}
C {pa_gate_feed.sym} 0 600 0 0 {name=xfb1}
C {pa_seg_a.sym} 440 0 0 0 {name=xa0}
C {pa_seg_a.sym} 440 200 0 0 {name=xa1}
C {pa_seg_b.sym} 440 400 0 0 {name=xb0}
C {pa_seg_b.sym} 440 600 0 0 {name=xb1}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=VGA0}
C {devices/lab_pin.sym} -80 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 220 -60 0 0 {name=l3 sig_type=std_logic lab=GA0P}
C {devices/lab_wire.sym} 220 -40 0 0 {name=l4 sig_type=std_logic lab=GA0N}
C {devices/lab_pin.sym} 360 -20 0 0 {name=l5 sig_type=std_logic lab=VCAS0}
C {devices/lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 180 0 0 {name=l7 sig_type=std_logic lab=VGA1}
C {devices/lab_pin.sym} -80 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 220 140 0 0 {name=l9 sig_type=std_logic lab=GA1P}
C {devices/lab_wire.sym} 220 160 0 0 {name=l10 sig_type=std_logic lab=GA1N}
C {devices/lab_pin.sym} 360 180 0 0 {name=l11 sig_type=std_logic lab=VCAS1}
C {devices/lab_pin.sym} 360 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 380 0 0 {name=l13 sig_type=std_logic lab=VGB0}
C {devices/lab_pin.sym} -80 400 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 220 340 0 0 {name=l15 sig_type=std_logic lab=GB0P}
C {devices/lab_wire.sym} 220 360 0 0 {name=l16 sig_type=std_logic lab=GB0N}
C {devices/lab_pin.sym} 360 380 0 0 {name=l17 sig_type=std_logic lab=VCAS0}
C {devices/lab_pin.sym} 360 400 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 580 0 0 {name=l19 sig_type=std_logic lab=VGB1}
C {devices/lab_pin.sym} -80 600 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 220 540 0 0 {name=l21 sig_type=std_logic lab=GB1P}
C {devices/lab_wire.sym} 220 560 0 0 {name=l22 sig_type=std_logic lab=GB1N}
C {devices/lab_pin.sym} 360 580 0 0 {name=l23 sig_type=std_logic lab=VCAS1}
C {devices/lab_pin.sym} 360 600 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -440 -120 0 0 {name=p1 lab=RFINP}
C {devices/ipin.sym} -440 -140 0 0 {name=p2 lab=RFINN}
C {devices/iopin.sym} 1420 -140 0 0 {name=p3 lab=RFOUTP}
C {devices/iopin.sym} 1140 -120 0 0 {name=p4 lab=RFOUTN}
C {sg13g2_pr/cap_cmim.sym} 1240 40 0 0 {name=C1
model=cap_cmim
w=22.3e-6
l=22.3e-6
m=4
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 940 40 0 0 {name=C2
model=cap_cmim
w=22.3e-6
l=22.3e-6
m=4
spiceprefix=X
}
C {devices/lab_wire.sym} 1000 120 0 0 {name=l25 sig_type=std_logic lab=DRAIN_MID}
C {sg13g2_pr/rppd.sym} 1090 200 0 0 {name=R1
w=28e-6
l=1.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1090 260 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {pa_bias_ref.sym} -440 900 0 0 {name=xref}
C {devices/lab_pin.sym} -520 840 0 0 {name=l27 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -520 860 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {pa_bias_seg.sym} 0 900 0 0 {name=xbias0}
C {devices/lab_pin.sym} -80 840 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 860 0 0 {name=l30 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} -80 880 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 900 0 0 {name=l32 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -80 920 0 0 {name=l33 sig_type=std_logic lab=ON0}
C {devices/lab_pin.sym} -80 940 0 0 {name=l34 sig_type=std_logic lab=OFF0}
C {devices/lab_pin.sym} 80 840 0 1 {name=l35 sig_type=std_logic lab=VGA0}
C {devices/lab_pin.sym} 80 860 0 1 {name=l36 sig_type=std_logic lab=VGB0}
C {devices/lab_pin.sym} 80 880 0 1 {name=l37 sig_type=std_logic lab=VCAS0}
C {pa_bias_seg.sym} 440 900 0 0 {name=xbias1}
C {devices/lab_pin.sym} 360 840 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 860 0 0 {name=l39 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} 360 880 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 900 0 0 {name=l41 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 360 920 0 0 {name=l42 sig_type=std_logic lab=ON1}
C {devices/lab_pin.sym} 360 940 0 0 {name=l43 sig_type=std_logic lab=OFF1}
C {devices/lab_pin.sym} 520 840 0 1 {name=l44 sig_type=std_logic lab=VGA1}
C {devices/lab_pin.sym} 520 860 0 1 {name=l45 sig_type=std_logic lab=VGB1}
C {devices/lab_pin.sym} 520 880 0 1 {name=l46 sig_type=std_logic lab=VCAS1}
C {devices/ipin.sym} -760 820 0 0 {name=p5 lab=IREF}
C {devices/ipin.sym} -760 840 0 0 {name=p6 lab=ON0}
C {devices/ipin.sym} -760 860 0 0 {name=p7 lab=ON1}
C {devices/ipin.sym} -760 880 0 0 {name=p8 lab=OFF0}
C {devices/ipin.sym} -760 900 0 0 {name=p9 lab=OFF1}
C {devices/iopin.sym} -760 920 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -760 940 0 0 {name=p11 lab=VDDB}
C {devices/iopin.sym} -760 960 0 0 {name=p12 lab=VSS}
N -280 -60 -80 -60 {}
N -240 -40 -80 -40 {}
N 80 -60 360 -60 {}
N 80 -40 360 -40 {}
N 520 -60 680 -60 {}
N 520 -40 720 -40 {}
N -280 140 -80 140 {}
N -240 160 -80 160 {}
N 80 140 360 140 {}
N 80 160 360 160 {}
N 520 140 680 140 {}
N 520 160 720 160 {}
N -280 340 -80 340 {}
N -240 360 -80 360 {}
N 80 340 360 340 {}
N 80 360 360 360 {}
N 520 340 680 340 {}
N 520 360 720 360 {}
N -280 540 -80 540 {}
N -240 560 -80 560 {}
N 80 540 360 540 {}
N 80 560 360 560 {}
N 520 540 680 540 {}
N 520 560 720 560 {}
N -280 -120 -280 540 {}
N -240 -140 -240 560 {}
N -440 -120 -280 -120 {}
N -440 -140 -240 -140 {}
N 680 -140 680 540 {}
N 720 -120 720 560 {}
N 680 -140 1420 -140 {}
N 720 -120 1140 -120 {}
N 940 -120 940 10 {}
N 1240 -140 1240 10 {}
N 940 70 940 120 {}
N 940 120 1240 120 {}
N 1240 120 1240 70 {}
N 1090 120 1090 170 {}
N 1090 230 1090 260 {}
