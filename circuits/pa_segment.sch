v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {class a} 740 -130 0 0 0.2 0.2 {}
T {class b} 740 70 0 0 0.2 0.2 {}
T {bias, one per segment so range can switch it off} -80 260 0 0 0.2 0.2 {}
T {cascode gate lifted above vdd by the drain swing} 320 570 0 0 0.2 0.2 {}
C {pa_gate_feed.sym} 400 0 0 0 {name=xfa}
C {pa_gate_feed.sym} 400 200 0 0 {name=xfb}
C {pa_seg_a.sym} 800 0 0 0 {name=xa}
C {pa_seg_b.sym} 800 200 0 0 {name=xb}
C {pa_bias_seg.sym} 0 400 0 0 {name=xbias}
C {pa_cas_boost.sym} 400 680 0 0 {name=xboost}
C {devices/lab_wire.sym} 200 400 0 0 {name=l9 sig_type=std_logic lab=VMIR}
C {devices/lab_pin.sym} 320 620 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 640 0 0 {name=l11 sig_type=std_logic lab=VDDB}
C {devices/lab_pin.sym} 320 660 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 680 0 0 {name=l13 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 320 700 0 0 {name=l14 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 320 720 0 0 {name=l15 sig_type=std_logic lab=VMIR}
C {devices/lab_pin.sym} 320 740 0 0 {name=l19 sig_type=std_logic lab=PV}
C {devices/lab_pin.sym} 80 420 0 1 {name=l20 sig_type=std_logic lab=PV}
C {devices/lab_pin.sym} 480 620 0 1 {name=l16 sig_type=std_logic lab=OUTBP}
C {devices/lab_pin.sym} 480 640 0 1 {name=l17 sig_type=std_logic lab=OUTBN}
C {devices/lab_pin.sym} 480 660 0 1 {name=l18 sig_type=std_logic lab=VCAS}
C {devices/ipin.sym} 180 -60 0 0 {name=p1 lab=RFINP}
C {devices/ipin.sym} 180 -40 0 0 {name=p2 lab=RFINN}
C {devices/iopin.sym} -200 340 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 360 0 1 {name=p4 lab=VDDB}
C {devices/iopin.sym} -200 500 0 1 {name=p5 lab=VSS}
C {devices/ipin.sym} -200 400 0 0 {name=p6 lab=IREF}
C {devices/ipin.sym} -200 420 0 0 {name=p7 lab=ON}
C {devices/ipin.sym} -200 440 0 0 {name=p8 lab=OFF}
C {devices/iopin.sym} 1000 -60 0 0 {name=p9 lab=OUTAP}
C {devices/iopin.sym} 1000 -40 0 0 {name=p10 lab=OUTAN}
C {devices/iopin.sym} 1000 140 0 0 {name=p11 lab=OUTBP}
C {devices/iopin.sym} 1000 160 0 0 {name=p12 lab=OUTBN}
C {devices/lab_wire.sym} 140 100 0 0 {name=l1 sig_type=std_logic lab=VGA}
C {devices/lab_wire.sym} 160 320 0 0 {name=l2 sig_type=std_logic lab=VGB}
C {devices/lab_wire.sym} 680 100 0 0 {name=l3 sig_type=std_logic lab=VCAS}
C {devices/lab_wire.sym} 580 -60 0 0 {name=l4 sig_type=std_logic lab=GAP}
C {devices/lab_wire.sym} 580 -40 0 0 {name=l5 sig_type=std_logic lab=GAN}
C {devices/lab_wire.sym} 580 140 0 0 {name=l6 sig_type=std_logic lab=GBP}
C {devices/lab_wire.sym} 580 160 0 0 {name=l7 sig_type=std_logic lab=GBN}
N 180 -60 320 -60 {}
N 240 -60 240 140 {}
N 240 140 320 140 {}
N 180 -40 320 -40 {}
N 260 -40 260 160 {}
N 260 160 320 160 {}
N 80 340 140 340 {}
N 140 340 140 -20 {}
N 140 -20 320 -20 {}
N 80 360 160 360 {}
N 160 360 160 180 {}
N 160 180 320 180 {}
N 80 380 680 380 {}
N 680 380 680 -20 {}
N 680 -20 720 -20 {}
N 680 180 720 180 {}
N 480 -60 720 -60 {}
N 480 -40 720 -40 {}
N 480 140 720 140 {}
N 480 160 720 160 {}
N 880 -60 1000 -60 {}
N 880 -40 1000 -40 {}
N 880 140 1000 140 {}
N 880 160 1000 160 {}
N -200 500 700 500 {}
N 300 0 320 0 {}
N 300 0 300 500 {}
N 300 200 320 200 {}
N 700 0 720 0 {}
N 700 0 700 500 {}
N 700 200 720 200 {}
N -120 380 -80 380 {}
N -120 380 -120 500 {}
N -200 340 -80 340 {}
N -200 360 -80 360 {}
N -200 400 -80 400 {}
N -200 420 -80 420 {}
N -200 440 -80 440 {}
N 80 400 260 400 {}
