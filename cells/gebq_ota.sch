v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=Y}
C {ipin.sym} -400 30 0 0 {name=p2 lab=X}
C {opin.sym} -400 60 0 0 {name=p3 lab=O}
C {iopin.sym} -400 90 0 0 {name=p4 lab=S}
C {ipin.sym} -400 120 0 0 {name=p5 lab=SETTLE}
C {iopin.sym} -400 150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 180 0 0 {name=p7 lab=VSS}
C {ipin.sym} -400 210 0 0 {name=p8 lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1A W=192 L=0.18 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=DAL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GLA}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=Y}
T {part A, three units of 64 um in 4 um fingers, 7.2 nA; L = 0.18 um sets Vsg so that the source rests 0.17 to 0.25 V above the drain diodes at every corner, and the width sets the mismatch} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1B W=64 L=0.18 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=DBL}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=Y}
T {recycling part B, one unit, 2.4 nA} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M1C W=64 L=0.18 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=DCL}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=GLC}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=Y}
T {recycling part C, one unit, 2.4 nA} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M2A W=192 L=0.18 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=DAR}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=GRA}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=S}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=X}
T {X-side copy of part A} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2B W=64 L=0.18 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=DBR}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=GRB}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=X}
T {X-side copy of part B} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M2C W=64 L=0.18 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l21 sig_type=std_logic lab=DCR}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=GRC}
C {lab_pin.sym} 420 170 0 1 {name=l23 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=X}
T {X-side copy of part C} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C1A W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l25 sig_type=std_logic lab=GLA}
C {lab_pin.sym} 800 230 0 1 {name=l26 sig_type=std_logic lab=Y}
T {5.4 pF in three 30 um units, couples 0.96 of the well swing to the A gate; top plate on the gate} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C1B W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l27 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 1200 230 0 1 {name=l28 sig_type=std_logic lab=Y}
T {1.8 pF, as C1A for part B} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1C W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l29 sig_type=std_logic lab=GLC}
C {lab_pin.sym} 0 430 0 1 {name=l30 sig_type=std_logic lab=Y}
T {as C1A} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C2A W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l31 sig_type=std_logic lab=GRA}
C {lab_pin.sym} 400 430 0 1 {name=l32 sig_type=std_logic lab=X}
T {as C1A} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C2B W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l33 sig_type=std_logic lab=GRB}
C {lab_pin.sym} 800 430 0 1 {name=l34 sig_type=std_logic lab=X}
T {as C1A} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C2C W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l35 sig_type=std_logic lab=GRC}
C {lab_pin.sym} 1200 430 0 1 {name=l36 sig_type=std_logic lab=X}
T {as C1A} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=P1A W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 sig_type=std_logic lab=GLA}
C {lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=RY}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {SETTLE switch to the follower level; minimum size for the least junction on the gate} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=P1B W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l41 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 380 600 0 0 {name=l42 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 420 630 0 1 {name=l43 sig_type=std_logic lab=RY}
C {lab_pin.sym} 420 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {as P1A} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=P1C W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l45 sig_type=std_logic lab=GLC}
C {lab_pin.sym} 780 600 0 0 {name=l46 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 820 630 0 1 {name=l47 sig_type=std_logic lab=RY}
C {lab_pin.sym} 820 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {as P1A} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=P2A W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l49 sig_type=std_logic lab=GRA}
C {lab_pin.sym} 1180 600 0 0 {name=l50 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 1220 630 0 1 {name=l51 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1220 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {as P1A} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=P2B W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l53 sig_type=std_logic lab=GRB}
C {lab_pin.sym} -20 800 0 0 {name=l54 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 20 830 0 1 {name=l55 sig_type=std_logic lab=RX}
C {lab_pin.sym} 20 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {as P1A} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=P2C W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l57 sig_type=std_logic lab=GRC}
C {lab_pin.sym} 380 800 0 0 {name=l58 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 420 830 0 1 {name=l59 sig_type=std_logic lab=RX}
C {lab_pin.sym} 420 800 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {as P1A} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=N3L W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l61 sig_type=std_logic lab=DAL}
C {lab_pin.sym} 780 800 0 0 {name=l62 sig_type=std_logic lab=DAL}
C {lab_pin.sym} 820 830 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {A diode; W/L = 4 keeps it 0.14 V or more above VSS, which the recycling copies need at ff_hot, and L = 2 um, a quarter of the gate area at L = 4 um, lifts the mirror poles out of the X-loop crossover} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=N3R W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l65 sig_type=std_logic lab=DAR}
C {lab_pin.sym} 1180 800 0 0 {name=l66 sig_type=std_logic lab=DAR}
C {lab_pin.sym} 1220 830 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {as N3L} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=N7L W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l69 sig_type=std_logic lab=DBL}
C {lab_pin.sym} -20 1000 0 0 {name=l70 sig_type=std_logic lab=DBL}
C {lab_pin.sym} 20 1030 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {B diode, same size so the recycled copy is 1:1} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=N7R W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l73 sig_type=std_logic lab=DBR}
C {lab_pin.sym} 380 1000 0 0 {name=l74 sig_type=std_logic lab=DBR}
C {lab_pin.sym} 420 1030 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {as N7L} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=N11L W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l77 sig_type=std_logic lab=DCL}
C {lab_pin.sym} 780 1000 0 0 {name=l78 sig_type=std_logic lab=DCL}
C {lab_pin.sym} 820 1030 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {C diode} 860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=N11R W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l81 sig_type=std_logic lab=DCR}
C {lab_pin.sym} 1180 1000 0 0 {name=l82 sig_type=std_logic lab=DCR}
C {lab_pin.sym} 1220 1030 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {as N11L} 1260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=N9L W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l85 sig_type=std_logic lab=DAR}
C {lab_pin.sym} -20 1200 0 0 {name=l86 sig_type=std_logic lab=DBL}
C {lab_pin.sym} 20 1230 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {recycles part B into the other A node} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=N9R W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l89 sig_type=std_logic lab=DAL}
C {lab_pin.sym} 380 1200 0 0 {name=l90 sig_type=std_logic lab=DBR}
C {lab_pin.sym} 420 1230 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {as N9L} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=N13L W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l93 sig_type=std_logic lab=DAR}
C {lab_pin.sym} 780 1200 0 0 {name=l94 sig_type=std_logic lab=DCL}
C {lab_pin.sym} 820 1230 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {recycles part C into the other A node} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=N13R W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l97 sig_type=std_logic lab=DAL}
C {lab_pin.sym} 1180 1200 0 0 {name=l98 sig_type=std_logic lab=DCR}
C {lab_pin.sym} 1220 1230 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {as N13L} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=N5L W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l101 sig_type=std_logic lab=PD}
C {lab_pin.sym} -20 1400 0 0 {name=l102 sig_type=std_logic lab=DAL}
C {lab_pin.sym} 20 1430 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {Y-side output path, 1:1 from the A node} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=N5R W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l105 sig_type=std_logic lab=O}
C {lab_pin.sym} 380 1400 0 0 {name=l106 sig_type=std_logic lab=DAR}
C {lab_pin.sym} 420 1430 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {X-side output sink} 460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1400 0 0 {name=P15 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1430 0 1 {name=l109 sig_type=std_logic lab=PD}
C {lab_pin.sym} 780 1400 0 0 {name=l110 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 1370 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1400 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {output mirror diode; L = 2 um, as the nfet mirrors, for its pole} 860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1400 0 0 {name=P16 W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l113 sig_type=std_logic lab=O}
C {lab_pin.sym} 1180 1400 0 0 {name=l114 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 1370 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1400 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {output source} 1260 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=FY W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l118 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 1630 0 1 {name=l119 sig_type=std_logic lab=RY}
C {lab_pin.sym} 20 1600 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {follower of the Y well, 0.2 nA; the Y gates rest at its level, so their DC follows the well and the offset sees the full gate drive; W = 40 um keeps its gate load on Y and X small for the X loop} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=FX W=40 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=l122 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 1630 0 1 {name=l123 sig_type=std_logic lab=RX}
C {lab_pin.sym} 420 1600 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {X-side copy of FY} 460 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=SY1 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l125 sig_type=std_logic lab=RY}
C {lab_pin.sym} 780 1600 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 820 1630 0 1 {name=l127 sig_type=std_logic lab=SY}
C {lab_pin.sym} 820 1600 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {follower sink, 0.2 nA from the reference, two in series for the area that matching needs} 860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=SY2 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l129 sig_type=std_logic lab=SY}
C {lab_pin.sym} 1180 1600 0 0 {name=l130 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 1630 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {as SY1} 1260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=SX1 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l133 sig_type=std_logic lab=RX}
C {lab_pin.sym} -20 1800 0 0 {name=l134 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1830 0 1 {name=l135 sig_type=std_logic lab=SX}
C {lab_pin.sym} 20 1800 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {X-side copy of SY1} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=SX2 W=4 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l137 sig_type=std_logic lab=SX}
C {lab_pin.sym} 380 1800 0 0 {name=l138 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 1830 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1800 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {as SX1} 460 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=QLAA W=0.84 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l141 sig_type=std_logic lab=MLA}
C {lab_pin.sym} 780 1800 0 0 {name=l142 sig_type=std_logic lab=MLA}
C {lab_pin.sym} 820 1830 0 1 {name=l143 sig_type=std_logic lab=GLA}
C {lab_pin.sym} 820 1800 0 1 {name=l144 sig_type=std_logic lab=MLA}
T {pseudo-resistor half; two in anti-series with gates and wells on their middle node conduct alike either way, and L = 0.15 um makes them strong enough at tt that the gates settle to their leakage level within the start-up row, while the noise row holds at ff_hot} 860 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=QLAB W=0.84 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l145 sig_type=std_logic lab=MLA}
C {lab_pin.sym} 1180 1800 0 0 {name=l146 sig_type=std_logic lab=MLA}
C {lab_pin.sym} 1220 1830 0 1 {name=l147 sig_type=std_logic lab=RY}
C {lab_pin.sym} 1220 1800 0 1 {name=l148 sig_type=std_logic lab=MLA}
T {as QLAA} 1260 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=QLBA W=0.84 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l149 sig_type=std_logic lab=MLB}
C {lab_pin.sym} -20 2000 0 0 {name=l150 sig_type=std_logic lab=MLB}
C {lab_pin.sym} 20 2030 0 1 {name=l151 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 20 2000 0 1 {name=l152 sig_type=std_logic lab=MLB}
T {as QLAA} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=QLBB W=0.84 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l153 sig_type=std_logic lab=MLB}
C {lab_pin.sym} 380 2000 0 0 {name=l154 sig_type=std_logic lab=MLB}
C {lab_pin.sym} 420 2030 0 1 {name=l155 sig_type=std_logic lab=RY}
C {lab_pin.sym} 420 2000 0 1 {name=l156 sig_type=std_logic lab=MLB}
T {as QLAA} 460 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=QLCA W=0.84 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l157 sig_type=std_logic lab=MLC}
C {lab_pin.sym} 780 2000 0 0 {name=l158 sig_type=std_logic lab=MLC}
C {lab_pin.sym} 820 2030 0 1 {name=l159 sig_type=std_logic lab=GLC}
C {lab_pin.sym} 820 2000 0 1 {name=l160 sig_type=std_logic lab=MLC}
T {as QLAA} 860 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=QLCB W=0.84 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l161 sig_type=std_logic lab=MLC}
C {lab_pin.sym} 1180 2000 0 0 {name=l162 sig_type=std_logic lab=MLC}
C {lab_pin.sym} 1220 2030 0 1 {name=l163 sig_type=std_logic lab=RY}
C {lab_pin.sym} 1220 2000 0 1 {name=l164 sig_type=std_logic lab=MLC}
T {as QLAA} 1260 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=QRAA W=0.84 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l165 sig_type=std_logic lab=MRA}
C {lab_pin.sym} -20 2200 0 0 {name=l166 sig_type=std_logic lab=MRA}
C {lab_pin.sym} 20 2230 0 1 {name=l167 sig_type=std_logic lab=GRA}
C {lab_pin.sym} 20 2200 0 1 {name=l168 sig_type=std_logic lab=MRA}
T {as QLAA} 60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2200 0 0 {name=QRAB W=0.84 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l169 sig_type=std_logic lab=MRA}
C {lab_pin.sym} 380 2200 0 0 {name=l170 sig_type=std_logic lab=MRA}
C {lab_pin.sym} 420 2230 0 1 {name=l171 sig_type=std_logic lab=RX}
C {lab_pin.sym} 420 2200 0 1 {name=l172 sig_type=std_logic lab=MRA}
T {as QLAA} 460 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2200 0 0 {name=QRBA W=0.84 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l173 sig_type=std_logic lab=MRB}
C {lab_pin.sym} 780 2200 0 0 {name=l174 sig_type=std_logic lab=MRB}
C {lab_pin.sym} 820 2230 0 1 {name=l175 sig_type=std_logic lab=GRB}
C {lab_pin.sym} 820 2200 0 1 {name=l176 sig_type=std_logic lab=MRB}
T {as QLAA} 860 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=QRBB W=0.84 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l177 sig_type=std_logic lab=MRB}
C {lab_pin.sym} 1180 2200 0 0 {name=l178 sig_type=std_logic lab=MRB}
C {lab_pin.sym} 1220 2230 0 1 {name=l179 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1220 2200 0 1 {name=l180 sig_type=std_logic lab=MRB}
T {as QLAA} 1260 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=QRCA W=0.84 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l181 sig_type=std_logic lab=MRC}
C {lab_pin.sym} -20 2400 0 0 {name=l182 sig_type=std_logic lab=MRC}
C {lab_pin.sym} 20 2430 0 1 {name=l183 sig_type=std_logic lab=GRC}
C {lab_pin.sym} 20 2400 0 1 {name=l184 sig_type=std_logic lab=MRC}
T {as QLAA} 60 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=QRCB W=0.84 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l185 sig_type=std_logic lab=MRC}
C {lab_pin.sym} 380 2400 0 0 {name=l186 sig_type=std_logic lab=MRC}
C {lab_pin.sym} 420 2430 0 1 {name=l187 sig_type=std_logic lab=RX}
C {lab_pin.sym} 420 2400 0 1 {name=l188 sig_type=std_logic lab=MRC}
T {as QLAA} 460 2440 0 0 0.2 0.2 {}
