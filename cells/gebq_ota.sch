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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1A W=12 L=0.2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=DAL}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=GLA}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=Y}
T {part A, three units, 0.9 nA; L = 0.2 um keeps Vsg at 0.33 V (tt) and 0.42 V (ss_cold)} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1B W=4 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=DBL}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=Y}
T {recycling part B, one unit, 0.3 nA} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M1C W=4 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=DCL}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=GLC}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=S}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=Y}
T {recycling part C, one unit, 0.3 nA} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M2A W=12 L=0.2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=DAR}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=GRA}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=S}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=X}
T {X-side copy of part A} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2B W=4 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=DBR}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=GRB}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=X}
T {X-side copy of part B} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M2C W=4 L=0.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l21 sig_type=std_logic lab=DCR}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=GRC}
C {lab_pin.sym} 420 170 0 1 {name=l23 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 200 0 1 {name=l24 sig_type=std_logic lab=X}
T {X-side copy of part C} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C1A W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l25 sig_type=std_logic lab=GLA}
C {lab_pin.sym} 800 230 0 1 {name=l26 sig_type=std_logic lab=Y}
T {1.8 pF, couples 0.98 of the well swing to the gate; top plate on the gate} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C1B W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l27 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 1200 230 0 1 {name=l28 sig_type=std_logic lab=Y}
T {as C1A} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1C W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l29 sig_type=std_logic lab=GLC}
C {lab_pin.sym} 0 430 0 1 {name=l30 sig_type=std_logic lab=Y}
T {as C1A} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C2A W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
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
C {lab_pin.sym} 20 630 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {pseudo-resistor, cut off with SETTLE low; minimum width for the least junction} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=P1B W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l41 sig_type=std_logic lab=GLB}
C {lab_pin.sym} 380 600 0 0 {name=l42 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 420 630 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {as P1A} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=P1C W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l45 sig_type=std_logic lab=GLC}
C {lab_pin.sym} 780 600 0 0 {name=l46 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 820 630 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {as P1A} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=P2A W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l49 sig_type=std_logic lab=GRA}
C {lab_pin.sym} 1180 600 0 0 {name=l50 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 1220 630 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {as P1A} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=P2B W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l53 sig_type=std_logic lab=GRB}
C {lab_pin.sym} -20 800 0 0 {name=l54 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 20 830 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {as P1A} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=P2C W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l57 sig_type=std_logic lab=GRC}
C {lab_pin.sym} 380 800 0 0 {name=l58 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 420 830 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {as P1A} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=N3L W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l61 sig_type=std_logic lab=DAL}
C {lab_pin.sym} 780 800 0 0 {name=l62 sig_type=std_logic lab=DAL}
C {lab_pin.sym} 820 830 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {A diode; lvt gives 0.16 V at 0.3 nA, 0.18 V below the pair source at tt} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=N3R W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l65 sig_type=std_logic lab=DAR}
C {lab_pin.sym} 1180 800 0 0 {name=l66 sig_type=std_logic lab=DAR}
C {lab_pin.sym} 1220 830 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {as N3L} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=N7L W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l69 sig_type=std_logic lab=DBL}
C {lab_pin.sym} -20 1000 0 0 {name=l70 sig_type=std_logic lab=DBL}
C {lab_pin.sym} 20 1030 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {B diode, same size so the recycled copy is 1:1} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1000 0 0 {name=N7R W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l73 sig_type=std_logic lab=DBR}
C {lab_pin.sym} 380 1000 0 0 {name=l74 sig_type=std_logic lab=DBR}
C {lab_pin.sym} 420 1030 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {as N7L} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=N11L W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l77 sig_type=std_logic lab=DCL}
C {lab_pin.sym} 780 1000 0 0 {name=l78 sig_type=std_logic lab=DCL}
C {lab_pin.sym} 820 1030 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {C diode} 860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=N11R W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l81 sig_type=std_logic lab=DCR}
C {lab_pin.sym} 1180 1000 0 0 {name=l82 sig_type=std_logic lab=DCR}
C {lab_pin.sym} 1220 1030 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {as N11L} 1260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=N9L W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l85 sig_type=std_logic lab=DAR}
C {lab_pin.sym} -20 1200 0 0 {name=l86 sig_type=std_logic lab=DBL}
C {lab_pin.sym} 20 1230 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {recycles part B into the other A node} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=N9R W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l89 sig_type=std_logic lab=DAL}
C {lab_pin.sym} 380 1200 0 0 {name=l90 sig_type=std_logic lab=DBR}
C {lab_pin.sym} 420 1230 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {as N9L} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=N13L W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l93 sig_type=std_logic lab=DAR}
C {lab_pin.sym} 780 1200 0 0 {name=l94 sig_type=std_logic lab=DCL}
C {lab_pin.sym} 820 1230 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {recycles part C into the other A node} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=N13R W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l97 sig_type=std_logic lab=DAL}
C {lab_pin.sym} 1180 1200 0 0 {name=l98 sig_type=std_logic lab=DCR}
C {lab_pin.sym} 1220 1230 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {as N13L} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=N5L W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l101 sig_type=std_logic lab=PD}
C {lab_pin.sym} -20 1400 0 0 {name=l102 sig_type=std_logic lab=DAL}
C {lab_pin.sym} 20 1430 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {Y-side output path, 1:1 from the A node} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=N5R W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l105 sig_type=std_logic lab=O}
C {lab_pin.sym} 380 1400 0 0 {name=l106 sig_type=std_logic lab=DAR}
C {lab_pin.sym} 420 1430 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {X-side output sink} 460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1400 0 0 {name=P15 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 1430 0 1 {name=l109 sig_type=std_logic lab=PD}
C {lab_pin.sym} 780 1400 0 0 {name=l110 sig_type=std_logic lab=PD}
C {lab_pin.sym} 820 1370 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1400 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {output mirror diode; L = 4 um for output resistance} 860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1400 0 0 {name=P16 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l113 sig_type=std_logic lab=O}
C {lab_pin.sym} 1180 1400 0 0 {name=l114 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 1370 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1400 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {output source} 1260 1440 0 0 0.2 0.2 {}
C {devices/code_shown.sym} -400 2000 0 0 {name=estimated_wire_loads only_toplevel=false value="* estimated wire loads
* well to substrate of each side (about 80 um2 of n-well) and routing
Cwell_y Y VSS 15f
Cwell_x X VSS 15f
* MIM bottom plates to substrate, 30 um units
Cplate_y Y VSS 48f
Cplate_x X VSS 48f
Cwire_s S VSS 10f
Cwire_o O VSS 10f
Cwire_dal DAL VSS 5f
Cwire_dar DAR VSS 5f"}
