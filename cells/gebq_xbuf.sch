v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 30 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 60 0 0 {name=p3 lab=VBN}
C {ipin.sym} -400 90 0 0 {name=p4 lab=VBP}
C {ipin.sym} -400 120 0 0 {name=p5 lab=SETTLE}
C {iopin.sym} -400 150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP W=32 L=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=PS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {push half; lvt at W/L = 2 puts the OTA output 0.08 to 0.55 V over the corners, and 512 um2 holds its share of the Z current error under 25 pA} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=ML W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 sig_type=std_logic lab=PC1}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {push cap, four W = 16, L = 4 in series: 3 nA from the tail mirror, whose length it keeps so that the ratio holds at every corner, and 256 um2 for matching; it keeps Z from holding A at VDD against R2} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=GN}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=PN1}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {pull half, three W = 8, L = 4 in series: 1.33 nA quiescent from the 10 nA reference, whose length it keeps, and 96 um2 for matching; 8qI of both buffers reaches A through R2} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CB W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1200 30 0 1 {name=l14 sig_type=std_logic lab=IN}
T {2.45 pF couples the pull gate to the push gate for class-AB drive, three times the pull gate} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MH W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=GN}
C {lab_pin.sym} -20 200 0 0 {name=l16 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 200 0 1 {name=l18 sig_type=std_logic lab=VBN}
T {holds the pull gate at VBN: reset while SETTLE is high, off with its gate at VDD otherwise; its well on VBN leaves no junction on GN; L = 8 um keeps it weak enough that while it resets GN, CB still couples the pull gate near the X-loop crossover, and strong enough to bring GN to VBN within the SETTLE pulse at every corner} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MIN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l19 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 380 200 0 0 {name=l20 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 420 230 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {SETTLE inverter, pulls HOLD to VSS} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MIP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l23 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 780 200 0 0 {name=l24 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 820 170 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {SETTLE inverter, pulls HOLD to VDD; lvt for a firm pull at ss_cold, off at the 1.8 V level} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CC W=56 L=56 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l27 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1200 230 0 1 {name=l28 sig_type=std_logic lab=MC}
T {Miller capacitor, 6.3 pF for the OTA at 30 nA; with the extracted core it leaves 45 degrees at ff_hot and keeps the range-H Q there near 1.1} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=RZ1 L=1200 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 430 0 1 {name=l29 sig_type=std_logic lab=MC}
C {lab_pin.sym} 0 370 0 1 {name=l30 sig_type=std_logic lab=RZ1}
C {lab_pin.sym} -20 400 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {nulling resistor, three units, 26.5 Mohm, about 2.3/gm of the buffer, which puts the zero under the crossover with the 6.3 pF Miller capacitor} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 400 0 0 {name=RZ2 L=1200 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 400 430 0 1 {name=l32 sig_type=std_logic lab=RZ1}
C {lab_pin.sym} 400 370 0 1 {name=l33 sig_type=std_logic lab=RZ2}
C {lab_pin.sym} 380 400 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {as RZ1} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 400 0 0 {name=RZ3 L=1200 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 430 0 1 {name=l35 sig_type=std_logic lab=RZ2}
C {lab_pin.sym} 800 370 0 1 {name=l36 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 400 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {as RZ1} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=ML2 W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l38 sig_type=std_logic lab=PC1}
C {lab_pin.sym} -20 600 0 0 {name=l39 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 630 0 1 {name=l40 sig_type=std_logic lab=PC2}
C {lab_pin.sym} 20 600 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {as ML} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=ML3 W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l42 sig_type=std_logic lab=PC2}
C {lab_pin.sym} 380 600 0 0 {name=l43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 630 0 1 {name=l44 sig_type=std_logic lab=PC3}
C {lab_pin.sym} 420 600 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {as ML} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=ML4 W=16 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l46 sig_type=std_logic lab=PC3}
C {lab_pin.sym} 780 600 0 0 {name=l47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 630 0 1 {name=l48 sig_type=std_logic lab=PS}
C {lab_pin.sym} 820 600 0 1 {name=l49 sig_type=std_logic lab=VDD}
T {as ML} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN2 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l50 sig_type=std_logic lab=PN1}
C {lab_pin.sym} 1180 600 0 0 {name=l51 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1220 630 0 1 {name=l52 sig_type=std_logic lab=PN2}
C {lab_pin.sym} 1220 600 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {as MN} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN3 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l54 sig_type=std_logic lab=PN2}
C {lab_pin.sym} -20 800 0 0 {name=l55 sig_type=std_logic lab=GN}
C {lab_pin.sym} 20 830 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {as MN} 60 840 0 0 0.2 0.2 {}
