v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 120 0 0 {name=p1 lab=Y}
C {ipin.sym} 3640 120 0 1 {name=p2 lab=X}
C {opin.sym} 4260 340 0 0 {name=p3 lab=O}
C {iopin.sym} 1720 -220 0 0 {name=p4 lab=S}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=SETTLE}
C {iopin.sym} 3860 120 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 20 0 1 {name=p7 lab=VSS}
C {ipin.sym} -200 -100 0 0 {name=p8 lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} 1460 0 0 0 {name=M1A W=576 L=0.18 nf=144 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 0 0 1 {name=l1 sig_type=std_logic lab=Y}
T {part A, nine units of 64 um in 4 um fingers, 21.6 nA;
L = 0.18 um sets Vsg so that the source rests 0.17
to 0.25 V above the drain diodes at every corner,
and the width sets the mismatch} 1360 -300 0 0 0.2 0.2 {}
C {lab_wire.sym} 1230 60 0 0 {name=l2 sig_type=std_logic lab=GLA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -60 2 0 {name=C1A W=30 L=30 MF=9 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1300 -110 0 0 {name=l3 sig_type=std_logic lab=Y}
T {16.2 pF in nine 30 um units, couples 0.96 of the
well swing to the A gate; top plate on the gate} 1160 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 110 2 1 {name=QLAA W=2.52 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 210 0 0 {name=QLAB W=2.52 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1230 160 0 0 {name=l4 sig_type=std_logic lab=MLA}
T {as QLAA} 1190 244 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 160 0 0 {name=P1A W=1.26 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 160 0 0 {name=l5 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 1420 160 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1270 270 0 0 {name=l7 sig_type=std_logic lab=RY}
T {pseudo-resistor half, three times the core's width
for three times its coupling capacitance; two in anti-series with gates
and wells on their middle node conduct alike either
way, and L = 0.15 um makes them strong enough at tt
that the gates settle to their leakage level within
the start-up row, while the noise row holds at ff_hot} 1080 290 0 0 0.2 0.2 {}
T {SETTLE switch to the follower level; three
times the minimum width, as its gate's capacitance} 1080 352 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M1B W=192 L=0.18 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 0 0 1 {name=l8 sig_type=std_logic lab=Y}
T {recycling part B, three units, 7.2 nA} 880 -250 0 0 0.2 0.2 {}
C {lab_wire.sym} 750 60 0 0 {name=l9 sig_type=std_logic lab=GLB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -60 2 0 {name=C1B W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 820 -110 0 0 {name=l10 sig_type=std_logic lab=Y}
T {5.4 pF, as C1A for part B} 680 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 110 2 1 {name=QLBA W=2.52 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 210 0 0 {name=QLBB W=2.52 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 750 160 0 0 {name=l11 sig_type=std_logic lab=MLB}
T {as QLAA} 710 244 0 0 0.2 0.2 {}
T {as QLAA} 690 64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 160 0 0 {name=P1B W=1.26 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 160 0 0 {name=l12 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 940 160 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 790 270 0 0 {name=l14 sig_type=std_logic lab=RY}
T {as P1A} 910 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M1C W=192 L=0.18 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 0 0 1 {name=l15 sig_type=std_logic lab=Y}
T {recycling part C, three units, 7.2 nA} 400 -250 0 0 0.2 0.2 {}
C {lab_wire.sym} 270 60 0 0 {name=l16 sig_type=std_logic lab=GLC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -60 2 0 {name=C1C W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 340 -110 0 0 {name=l17 sig_type=std_logic lab=Y}
T {as C1A} 200 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 110 2 1 {name=QLCA W=2.52 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 210 0 0 {name=QLCB W=2.52 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 270 160 0 0 {name=l18 sig_type=std_logic lab=MLC}
T {as QLAA} 230 244 0 0 0.2 0.2 {}
T {as QLAA} 210 64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=P1C W=1.26 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 160 0 0 {name=l19 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 460 160 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 310 270 0 0 {name=l21 sig_type=std_logic lab=RY}
T {as P1A} 430 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 0 0 1 {name=M2A W=576 L=0.18 nf=144 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 0 0 0 {name=l22 sig_type=std_logic lab=X}
T {X-side copy of part A} 1962.4 -300 0 0 0.2 0.2 {}
C {lab_wire.sym} 2210 60 0 1 {name=l23 sig_type=std_logic lab=GRA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 -60 2 1 {name=C2A W=30 L=30 MF=9 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2140 -110 0 1 {name=l24 sig_type=std_logic lab=X}
T {as C1A} 2246.4 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 110 2 0 {name=QRAA W=2.52 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 210 0 1 {name=QRAB W=2.52 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2210 160 0 1 {name=l25 sig_type=std_logic lab=MRA}
T {as QLAA} 2210.8 244 0 0 0.2 0.2 {}
T {as QLAA} 2230.8 64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 160 0 1 {name=P2A W=1.26 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 160 0 1 {name=l26 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 2020 160 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2170 270 0 1 {name=l28 sig_type=std_logic lab=RX}
T {as P1A} 2016.4 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2460 0 0 1 {name=M2B W=192 L=0.18 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 0 0 0 {name=l29 sig_type=std_logic lab=X}
T {X-side copy of part B} 2442.4 -250 0 0 0.2 0.2 {}
C {lab_wire.sym} 2690 60 0 1 {name=l30 sig_type=std_logic lab=GRB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 -60 2 1 {name=C2B W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2620 -110 0 1 {name=l31 sig_type=std_logic lab=X}
T {as C1A} 2726.4 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 110 2 0 {name=QRBA W=2.52 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2780 210 0 1 {name=QRBB W=2.52 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2690 160 0 1 {name=l32 sig_type=std_logic lab=MRB}
T {as QLAA} 2690.8 244 0 0 0.2 0.2 {}
T {as QLAA} 2710.8 64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 160 0 1 {name=P2B W=1.26 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 160 0 1 {name=l33 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 2500 160 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2650 270 0 1 {name=l35 sig_type=std_logic lab=RX}
T {as P1A} 2496.4 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 0 0 1 {name=M2C W=192 L=0.18 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 0 0 0 {name=l36 sig_type=std_logic lab=X}
T {X-side copy of part C} 2922.4 -250 0 0 0.2 0.2 {}
C {lab_wire.sym} 3170 60 0 1 {name=l37 sig_type=std_logic lab=GRC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 -60 2 1 {name=C2C W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3100 -110 0 1 {name=l38 sig_type=std_logic lab=X}
T {as C1A} 3206.4 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3260 110 2 0 {name=QRCA W=2.52 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3260 210 0 1 {name=QRCB W=2.52 L=0.15 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3170 160 0 1 {name=l39 sig_type=std_logic lab=MRC}
T {as QLAA} 3170.8 244 0 0 0.2 0.2 {}
T {as QLAA} 3190.8 64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 160 0 1 {name=P2C W=1.26 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 160 0 1 {name=l40 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 2980 160 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3130 270 0 1 {name=l42 sig_type=std_logic lab=RX}
T {as P1A} 2976.4 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 120 0 0 {name=FY W=240 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 60 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 120 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -20 270 0 1 {name=l45 sig_type=std_logic lab=RY}
C {sky130_fd_pr/nfet_01v8.sym} -40 330 0 0 {name=SY1 W=12 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -40 430 0 0 {name=SY2 W=12 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 330 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 330 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -60 430 0 0 {name=l48 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 430 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -20 390 0 1 {name=l50 sig_type=std_logic lab=SY}
C {lab_pin.sym} -20 480 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 120 0 1 {name=FX W=240 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3460 60 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 120 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3460 270 0 0 {name=l54 sig_type=std_logic lab=RX}
C {sky130_fd_pr/nfet_01v8.sym} 3480 330 0 1 {name=SX1 W=12 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3480 430 0 1 {name=SX2 W=12 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 330 0 1 {name=l55 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3420 330 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3500 430 0 1 {name=l57 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3420 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3460 390 0 0 {name=l59 sig_type=std_logic lab=SX}
C {lab_pin.sym} 3460 480 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {follower of the Y well, 0.6 nA; the Y gates rest
at its level, so their DC follows the well and
the offset sees the full gate drive; three times
the core's 80/1, whose FX and FY held over a third
of the follower's offset variance at 40/0.5} -420 170 0 0 0.2 0.2 {}
T {follower sink, 0.6 nA from the
reference, two in series for the
area that matching needs} -300 290 0 0 0.2 0.2 {}
T {as SY1} -200 450 0 0 0.2 0.2 {}
T {X-side copy of FY} 3640 170 0 0 0.2 0.2 {}
T {X-side copy of SY1} 3640 300 0 0 0.2 0.2 {}
T {as SX1} 3640 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 480 0 0 {name=N11L W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 530 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 480 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {C diode} 470 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 480 0 0 {name=N7L W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 530 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 480 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {B diode, same size so the
recycled copy is 1:1} 950 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 480 0 0 {name=N3L W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 530 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 480 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {A diode; W/L = 4 keeps it 0.14 V or more
above VSS, which the recycling copies need
at ff_hot, and L = 2 um, a quarter of the gate
area at L = 4 um, lifts the mirror poles out
of the X-loop crossover} 1430 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 480 0 0 {name=N9R W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 530 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 480 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {as N9L} 1270 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 480 0 0 {name=N13R W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 530 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 480 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {as N13L} 1110 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 480 0 1 {name=N11R W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 530 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 480 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {as N11L} 2930.8 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 480 0 1 {name=N7R W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2440 530 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 480 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {as N7L} 2456.4 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 480 0 1 {name=N3R W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1960 530 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 480 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {as N3L} 1976.4 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2140 480 0 1 {name=N9L W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 480 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {recycles part B into the
other A node} 2035.6 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 480 0 1 {name=N13L W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 530 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 480 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {recycles part C into the
other A node} 2195.6 730 0 0 0.2 0.2 {}
C {lab_wire.sym} 520 380 0 1 {name=l81 sig_type=std_logic lab=DCL}
C {lab_wire.sym} 2920 380 0 0 {name=l82 sig_type=std_logic lab=DCR}
C {lab_wire.sym} 1000 380 0 1 {name=l83 sig_type=std_logic lab=DBL}
C {lab_wire.sym} 2440 380 0 0 {name=l84 sig_type=std_logic lab=DBR}
C {lab_wire.sym} 1480 380 0 1 {name=l85 sig_type=std_logic lab=DAL}
C {lab_wire.sym} 1960 380 0 0 {name=l86 sig_type=std_logic lab=DAR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 480 0 0 {name=N5L W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4080 480 0 0 {name=N5R W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3940 200 0 1 {name=P15 W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4080 200 0 0 {name=P16 W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 3920 350 0 1 {name=l87 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3880 200 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4140 200 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3920 530 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 480 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4100 530 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4140 480 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {output mirror diode; L = 2 um,
as the nfet mirrors, for its pole} 3660 250 0 0 0.2 0.2 {}
T {output source} 4160 150 0 0 0.2 0.2 {}
T {Y-side output path,
1:1 from the A node} 3860 730 0 0 0.2 0.2 {}
T {X-side output sink} 4060 730 0 0 0.2 0.2 {}
N 1720 -220 1720 -160 {}
N 520 -160 1000 -160 {}
N 1000 -160 1480 -160 {}
N 1480 -160 1720 -160 {}
N 1720 -160 1960 -160 {}
N 1960 -160 2440 -160 {}
N 2440 -160 2920 -160 {}
N 1480 -160 1480 -30 {}
N 1480 0 1520 0 {}
N 1300 0 1440 0 {}
N 1300 0 1300 60 {}
N 1160 60 1230 60 {}
N 1230 60 1300 60 {}
N 1300 60 1380 60 {}
N 1300 -30 1300 0 {}
N 1300 -110 1300 -90 {}
N 1160 60 1160 80 {}
N 1160 140 1160 160 {}
N 1160 160 1160 180 {}
N 1160 110 1260 110 {}
N 1260 110 1260 160 {}
N 1260 160 1260 210 {}
N 1160 210 1260 210 {}
N 1100 110 1120 110 {}
N 1100 110 1100 160 {}
N 1100 160 1100 210 {}
N 1100 210 1120 210 {}
N 1100 160 1160 160 {}
N 1160 160 1230 160 {}
N 1230 160 1260 160 {}
N 1380 60 1380 130 {}
N 1380 160 1420 160 {}
N 1160 240 1160 270 {}
N 1160 270 1270 270 {}
N 1270 270 1380 270 {}
N 1380 190 1380 270 {}
N 1000 -160 1000 -30 {}
N 1000 0 1040 0 {}
N 820 0 960 0 {}
N 820 0 820 60 {}
N 680 60 750 60 {}
N 750 60 820 60 {}
N 820 60 900 60 {}
N 820 -30 820 0 {}
N 820 -110 820 -90 {}
N 680 60 680 80 {}
N 680 140 680 160 {}
N 680 160 680 180 {}
N 680 110 780 110 {}
N 780 110 780 160 {}
N 780 160 780 210 {}
N 680 210 780 210 {}
N 620 110 640 110 {}
N 620 110 620 160 {}
N 620 160 620 210 {}
N 620 210 640 210 {}
N 620 160 680 160 {}
N 680 160 750 160 {}
N 750 160 780 160 {}
N 900 60 900 130 {}
N 900 160 940 160 {}
N 680 240 680 270 {}
N 680 270 790 270 {}
N 790 270 900 270 {}
N 900 190 900 270 {}
N 520 -160 520 -30 {}
N 520 0 560 0 {}
N 340 0 480 0 {}
N 340 0 340 60 {}
N 200 60 270 60 {}
N 270 60 340 60 {}
N 340 60 420 60 {}
N 340 -30 340 0 {}
N 340 -110 340 -90 {}
N 200 60 200 80 {}
N 200 140 200 160 {}
N 200 160 200 180 {}
N 200 110 300 110 {}
N 300 110 300 160 {}
N 300 160 300 210 {}
N 200 210 300 210 {}
N 140 110 160 110 {}
N 140 110 140 160 {}
N 140 160 140 210 {}
N 140 210 160 210 {}
N 140 160 200 160 {}
N 200 160 270 160 {}
N 270 160 300 160 {}
N 420 60 420 130 {}
N 420 160 460 160 {}
N 200 240 200 270 {}
N 200 270 310 270 {}
N 310 270 420 270 {}
N 420 190 420 270 {}
N 1960 -160 1960 -30 {}
N 1920 0 1960 0 {}
N 2000 0 2140 0 {}
N 2140 0 2140 60 {}
N 2140 60 2210 60 {}
N 2210 60 2280 60 {}
N 2060 60 2140 60 {}
N 2140 -30 2140 0 {}
N 2140 -110 2140 -90 {}
N 2280 60 2280 80 {}
N 2280 140 2280 160 {}
N 2280 160 2280 180 {}
N 2180 110 2280 110 {}
N 2180 110 2180 160 {}
N 2180 160 2180 210 {}
N 2180 210 2280 210 {}
N 2320 110 2340 110 {}
N 2340 110 2340 160 {}
N 2340 160 2340 210 {}
N 2320 210 2340 210 {}
N 2280 160 2340 160 {}
N 2180 160 2210 160 {}
N 2210 160 2280 160 {}
N 2060 60 2060 130 {}
N 2020 160 2060 160 {}
N 2280 240 2280 270 {}
N 2170 270 2280 270 {}
N 2060 270 2170 270 {}
N 2060 190 2060 270 {}
N 2440 -160 2440 -30 {}
N 2400 0 2440 0 {}
N 2480 0 2620 0 {}
N 2620 0 2620 60 {}
N 2620 60 2690 60 {}
N 2690 60 2760 60 {}
N 2540 60 2620 60 {}
N 2620 -30 2620 0 {}
N 2620 -110 2620 -90 {}
N 2760 60 2760 80 {}
N 2760 140 2760 160 {}
N 2760 160 2760 180 {}
N 2660 110 2760 110 {}
N 2660 110 2660 160 {}
N 2660 160 2660 210 {}
N 2660 210 2760 210 {}
N 2800 110 2820 110 {}
N 2820 110 2820 160 {}
N 2820 160 2820 210 {}
N 2800 210 2820 210 {}
N 2760 160 2820 160 {}
N 2660 160 2690 160 {}
N 2690 160 2760 160 {}
N 2540 60 2540 130 {}
N 2500 160 2540 160 {}
N 2760 240 2760 270 {}
N 2650 270 2760 270 {}
N 2540 270 2650 270 {}
N 2540 190 2540 270 {}
N 2920 -160 2920 -30 {}
N 2880 0 2920 0 {}
N 2960 0 3100 0 {}
N 3100 0 3100 60 {}
N 3100 60 3170 60 {}
N 3170 60 3240 60 {}
N 3020 60 3100 60 {}
N 3100 -30 3100 0 {}
N 3100 -110 3100 -90 {}
N 3240 60 3240 80 {}
N 3240 140 3240 160 {}
N 3240 160 3240 180 {}
N 3140 110 3240 110 {}
N 3140 110 3140 160 {}
N 3140 160 3140 210 {}
N 3140 210 3240 210 {}
N 3280 110 3300 110 {}
N 3300 110 3300 160 {}
N 3300 160 3300 210 {}
N 3280 210 3300 210 {}
N 3240 160 3300 160 {}
N 3140 160 3170 160 {}
N 3170 160 3240 160 {}
N 3020 60 3020 130 {}
N 2980 160 3020 160 {}
N 3240 240 3240 270 {}
N 3130 270 3240 270 {}
N 3020 270 3130 270 {}
N 3020 190 3020 270 {}
N -20 60 -20 90 {}
N -200 120 -60 120 {}
N -20 120 20 120 {}
N -20 150 -20 270 {}
N -20 270 -20 300 {}
N -20 330 20 330 {}
N -20 430 20 430 {}
N -20 360 -20 390 {}
N -20 390 -20 400 {}
N -20 460 -20 480 {}
N 3460 60 3460 90 {}
N 3500 120 3640 120 {}
N 3420 120 3460 120 {}
N 3460 150 3460 270 {}
N 3460 270 3460 300 {}
N 3420 330 3460 330 {}
N 3420 430 3460 430 {}
N 3460 360 3460 390 {}
N 3460 390 3460 400 {}
N 3460 460 3460 480 {}
N 1480 30 1480 380 {}
N 1480 380 1480 420 {}
N 1000 30 1000 380 {}
N 1000 380 1000 420 {}
N 520 30 520 380 {}
N 520 380 520 420 {}
N 520 420 520 450 {}
N 460 480 480 480 {}
N 460 420 460 480 {}
N 460 420 520 420 {}
N 520 510 520 530 {}
N 520 480 560 480 {}
N 1000 420 1000 450 {}
N 940 480 960 480 {}
N 940 420 940 480 {}
N 940 420 1000 420 {}
N 1000 510 1000 530 {}
N 1000 480 1040 480 {}
N 1480 420 1480 450 {}
N 1420 480 1440 480 {}
N 1420 420 1420 480 {}
N 1420 420 1480 420 {}
N 1480 510 1480 530 {}
N 1480 480 1520 480 {}
N 1320 420 1320 450 {}
N 1320 510 1320 530 {}
N 1320 480 1360 480 {}
N 1160 420 1160 450 {}
N 1160 510 1160 530 {}
N 1160 480 1200 480 {}
N 1160 420 1320 420 {}
N 1320 420 1420 420 {}
N 1420 420 1480 420 {}
N 1960 30 1960 380 {}
N 1960 380 1960 420 {}
N 2440 30 2440 380 {}
N 2440 380 2440 420 {}
N 2920 30 2920 380 {}
N 2920 380 2920 420 {}
N 2920 420 2920 450 {}
N 2960 480 2980 480 {}
N 2980 420 2980 480 {}
N 2920 420 2980 420 {}
N 2920 510 2920 530 {}
N 2880 480 2920 480 {}
N 2440 420 2440 450 {}
N 2480 480 2500 480 {}
N 2500 420 2500 480 {}
N 2440 420 2500 420 {}
N 2440 510 2440 530 {}
N 2400 480 2440 480 {}
N 1960 420 1960 450 {}
N 2000 480 2020 480 {}
N 2020 420 2020 480 {}
N 1960 420 2020 420 {}
N 1960 510 1960 530 {}
N 1920 480 1960 480 {}
N 2120 420 2120 450 {}
N 2120 510 2120 530 {}
N 2080 480 2120 480 {}
N 2280 420 2280 450 {}
N 2280 510 2280 530 {}
N 2240 480 2280 480 {}
N 2120 420 2280 420 {}
N 2020 420 2120 420 {}
N 1960 420 2020 420 {}
N 940 480 940 580 {}
N 940 580 2180 580 {}
N 2180 480 2180 580 {}
N 460 480 460 620 {}
N 460 620 2340 620 {}
N 2340 480 2340 620 {}
N 2500 480 2500 600 {}
N 1260 600 2500 600 {}
N 1260 480 1260 600 {}
N 2980 480 2980 640 {}
N 1100 640 2980 640 {}
N 1100 480 1100 640 {}
N 1260 480 1280 480 {}
N 1100 480 1120 480 {}
N 2160 480 2180 480 {}
N 2320 480 2340 480 {}
N 1420 480 1420 660 {}
N 1420 660 3860 660 {}
N 3860 480 3860 660 {}
N 3860 480 3880 480 {}
N 2020 480 2020 680 {}
N 2020 680 4040 680 {}
N 4040 480 4040 680 {}
N 4040 480 4060 480 {}
N 3920 350 3920 450 {}
N 3920 260 3920 350 {}
N 3920 230 3920 260 {}
N 4100 340 4100 450 {}
N 4100 230 4100 340 {}
N 4100 340 4260 340 {}
N 3960 200 4000 200 {}
N 4000 200 4060 200 {}
N 4000 200 4000 260 {}
N 3920 260 4000 260 {}
N 3860 120 3920 120 {}
N 3920 120 4100 120 {}
N 3920 120 3920 170 {}
N 4100 120 4100 170 {}
N 3880 200 3920 200 {}
N 4100 200 4140 200 {}
N 3920 510 3920 530 {}
N 3920 480 3960 480 {}
N 4100 510 4100 530 {}
N 4100 480 4140 480 {}
