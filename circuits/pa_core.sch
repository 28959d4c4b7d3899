v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -300 0 0 {name=p1 lab=RFINP}
C {devices/ipin.sym} -900 -280 0 0 {name=p2 lab=RFINN}
C {devices/iopin.sym} -900 -260 0 0 {name=p3 lab=RFOUTP}
C {devices/iopin.sym} -900 -240 0 0 {name=p4 lab=RFOUTN}
C {devices/ipin.sym} -900 -220 0 0 {name=p5 lab=IREF}
C {devices/ipin.sym} -900 -200 0 0 {name=p6 lab=ON0}
C {devices/ipin.sym} -900 -180 0 0 {name=p7 lab=ON1}
C {devices/ipin.sym} -900 -160 0 0 {name=p8 lab=OFF0}
C {devices/ipin.sym} -900 -140 0 0 {name=p9 lab=OFF1}
C {devices/iopin.sym} -900 -120 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -900 -100 0 0 {name=p11 lab=VDDB}
C {devices/iopin.sym} -900 -80 0 0 {name=p12 lab=VSS}
C {pa_gate_feed.sym} 0 0 0 0 {name=xfa0}
C {devices/lab_pin.sym} -80 -60 0 0 {name=l1 sig_type=std_logic lab=RFINP}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l2 sig_type=std_logic lab=RFINN}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l3 sig_type=std_logic lab=VGA0}
C {devices/lab_pin.sym} -80 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l5 sig_type=std_logic lab=GA0P}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l6 sig_type=std_logic lab=GA0N}
C {pa_gate_feed.sym} 0 300 0 0 {name=xfa1}
C {devices/lab_pin.sym} -80 240 0 0 {name=l7 sig_type=std_logic lab=RFINP}
C {devices/lab_pin.sym} -80 260 0 0 {name=l8 sig_type=std_logic lab=RFINN}
C {devices/lab_pin.sym} -80 280 0 0 {name=l9 sig_type=std_logic lab=VGA1}
C {devices/lab_pin.sym} -80 300 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 240 0 1 {name=l11 sig_type=std_logic lab=GA1P}
C {devices/lab_pin.sym} 80 260 0 1 {name=l12 sig_type=std_logic lab=GA1N}
C {pa_gate_feed.sym} 0 600 0 0 {name=xfb0}
C {devices/lab_pin.sym} -80 540 0 0 {name=l13 sig_type=std_logic lab=RFINP}
C {devices/lab_pin.sym} -80 560 0 0 {name=l14 sig_type=std_logic lab=RFINN}
C {devices/lab_pin.sym} -80 580 0 0 {name=l15 sig_type=std_logic lab=VGB0}
C {devices/lab_pin.sym} -80 600 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 540 0 1 {name=l17 sig_type=std_logic lab=GB0P}
C {devices/lab_pin.sym} 80 560 0 1 {name=l18 sig_type=std_logic lab=GB0N}
C {pa_gate_feed.sym} 0 900 0 0 {name=xfb1}
C {devices/lab_pin.sym} -80 840 0 0 {name=l19 sig_type=std_logic lab=RFINP}
C {devices/lab_pin.sym} -80 860 0 0 {name=l20 sig_type=std_logic lab=RFINN}
C {devices/lab_pin.sym} -80 880 0 0 {name=l21 sig_type=std_logic lab=VGB1}
C {devices/lab_pin.sym} -80 900 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 840 0 1 {name=l23 sig_type=std_logic lab=GB1P}
C {devices/lab_pin.sym} 80 860 0 1 {name=l24 sig_type=std_logic lab=GB1N}
C {pa_seg_a.sym} 400 0 0 0 {name=xa0}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l25 sig_type=std_logic lab=GA0P}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l26 sig_type=std_logic lab=GA0N}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l27 sig_type=std_logic lab=VCAS0}
C {devices/lab_pin.sym} 320 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -60 0 1 {name=l29 sig_type=std_logic lab=RFOUTP}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l30 sig_type=std_logic lab=RFOUTN}
C {pa_seg_a.sym} 400 300 0 0 {name=xa1}
C {devices/lab_pin.sym} 320 240 0 0 {name=l31 sig_type=std_logic lab=GA1P}
C {devices/lab_pin.sym} 320 260 0 0 {name=l32 sig_type=std_logic lab=GA1N}
C {devices/lab_pin.sym} 320 280 0 0 {name=l33 sig_type=std_logic lab=VCAS1}
C {devices/lab_pin.sym} 320 300 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 240 0 1 {name=l35 sig_type=std_logic lab=RFOUTP}
C {devices/lab_pin.sym} 480 260 0 1 {name=l36 sig_type=std_logic lab=RFOUTN}
C {pa_seg_b.sym} 400 600 0 0 {name=xb0}
C {devices/lab_pin.sym} 320 540 0 0 {name=l37 sig_type=std_logic lab=GB0P}
C {devices/lab_pin.sym} 320 560 0 0 {name=l38 sig_type=std_logic lab=GB0N}
C {devices/lab_pin.sym} 320 580 0 0 {name=l39 sig_type=std_logic lab=VCAS0}
C {devices/lab_pin.sym} 320 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 540 0 1 {name=l41 sig_type=std_logic lab=RFOUTP}
C {devices/lab_pin.sym} 480 560 0 1 {name=l42 sig_type=std_logic lab=RFOUTN}
C {pa_seg_b.sym} 400 900 0 0 {name=xb1}
C {devices/lab_pin.sym} 320 840 0 0 {name=l43 sig_type=std_logic lab=GB1P}
C {devices/lab_pin.sym} 320 860 0 0 {name=l44 sig_type=std_logic lab=GB1N}
C {devices/lab_pin.sym} 320 880 0 0 {name=l45 sig_type=std_logic lab=VCAS1}
C {devices/lab_pin.sym} 320 900 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 840 0 1 {name=l47 sig_type=std_logic lab=RFOUTP}
C {devices/lab_pin.sym} 480 860 0 1 {name=l48 sig_type=std_logic lab=RFOUTN}
C {pa_bias.sym} -500 400 0 0 {name=xbias}
C {devices/lab_pin.sym} -580 340 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -580 360 0 0 {name=l50 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} -580 380 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -580 400 0 0 {name=l52 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -580 420 0 0 {name=l53 sig_type=std_logic lab=ON0}
C {devices/lab_pin.sym} -580 440 0 0 {name=l54 sig_type=std_logic lab=ON1}
C {devices/lab_pin.sym} -580 460 0 0 {name=l55 sig_type=std_logic lab=OFF0}
C {devices/lab_pin.sym} -580 480 0 0 {name=l56 sig_type=std_logic lab=OFF1}
C {devices/lab_pin.sym} -420 340 0 1 {name=l57 sig_type=std_logic lab=VGA0}
C {devices/lab_pin.sym} -420 360 0 1 {name=l58 sig_type=std_logic lab=VGA1}
C {devices/lab_pin.sym} -420 380 0 1 {name=l59 sig_type=std_logic lab=VGB0}
C {devices/lab_pin.sym} -420 400 0 1 {name=l60 sig_type=std_logic lab=VGB1}
C {devices/lab_pin.sym} -420 420 0 1 {name=l61 sig_type=std_logic lab=VCAS0}
C {devices/lab_pin.sym} -420 440 0 1 {name=l62 sig_type=std_logic lab=VCAS1}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=4
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l200 sig_type=std_logic lab=RFOUTP}
C {devices/lab_pin.sym} 800 30 0 1 {name=l201 sig_type=std_logic lab=DRAIN_MID}
C {sg13g2_pr/cap_cmim.sym} 950 0 0 0 {name=C2
model=cap_cmim
w=18.2e-6
l=18.2e-6
m=4
spiceprefix=X
}
C {devices/lab_pin.sym} 950 -30 0 1 {name=l202 sig_type=std_logic lab=RFOUTN}
C {devices/lab_pin.sym} 950 30 0 1 {name=l203 sig_type=std_logic lab=DRAIN_MID}
T {2 pF a side, local return for the class b harmonics} 760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R1
w=28e-6
l=0.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l204 sig_type=std_logic lab=DRAIN_MID}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l205 sig_type=std_logic lab=VSS}
T {10 ohm, damps the drain common mode only} 1060 80 0 0 0.2 0.2 {}
