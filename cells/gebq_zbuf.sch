v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=IN}
C {opin.sym} 1300 150 0 0 {name=p2 lab=OUT}
C {ipin.sym} 380 430 0 0 {name=p3 lab=VBN}
C {ipin.sym} 0 -310 0 0 {name=p4 lab=VBP}
C {ipin.sym} 0 520 0 0 {name=p5 lab=SETTLE}
C {iopin.sym} 0 -560 0 1 {name=p6 lab=VDD}
C {iopin.sym} 0 700 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -460 0 0 {name=ML W=27 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -360 0 0 {name=ML2 W=27 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -260 0 0 {name=ML3 W=27 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -160 0 0 {name=ML4 W=27 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -60 0 0 {name=MP W=16 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 720 -400 0 1 {name=l1 sig_type=std_logic lab=PC1}
C {lab_wire.sym} 720 -300 0 1 {name=l2 sig_type=std_logic lab=PC2}
C {lab_wire.sym} 720 -200 0 1 {name=l3 sig_type=std_logic lab=PC3}
C {lab_wire.sym} 720 -100 0 1 {name=l4 sig_type=std_logic lab=PS}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=MN W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 460 0 0 {name=MN2 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 560 0 0 {name=MN3 W=8 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 720 420 0 1 {name=l5 sig_type=std_logic lab=PN1}
C {lab_wire.sym} 720 520 0 1 {name=l6 sig_type=std_logic lab=PN2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 2 0 {name=CB W=35 L=35 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_wire.sym} 300 380 0 0 {name=l7 sig_type=std_logic lab=GN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CC W=56 L=56 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 540 40 0 0 {name=RZ3 L=1160 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 540 140 0 0 {name=RZ2 L=1160 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 540 240 0 0 {name=RZ1 L=1160 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_wire.sym} 470 300 0 0 {name=l8 sig_type=std_logic lab=MC}
C {lab_wire.sym} 540 200 0 1 {name=l9 sig_type=std_logic lab=RZ1}
C {lab_wire.sym} 540 100 0 1 {name=l10 sig_type=std_logic lab=RZ2}
C {lab_pin.sym} 520 40 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 140 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 240 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 520 0 0 {name=MH W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 520 0 1 {name=l14 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 470 0 0 {name=MIP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 570 0 0 {name=MIN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 420 520 0 0 {name=l15 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 300 420 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 470 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 570 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {push half, matched to the X buffer
so that Iz follows Ix} 870 -90 0 0 0.2 0.2 {}
T {push cap, four W = 27, L = 4 in series: 5 nA
from the tail mirror, whose length it keeps
so that the ratio holds at every corner; it
passes the quiescent current and the range-L
band-pass tone's peak at every corner, and
keeps Z from holding A at VDD against R2} 870 -500 0 0 0.2 0.2 {}
T {as ML} 870 -370 0 0 0.2 0.2 {}
T {as ML} 870 -270 0 0 0.2 0.2 {}
T {as ML} 870 -170 0 0 0.2 0.2 {}
T {pull half, three W = 8, L = 4 in series:
1.4 nA quiescent at tt, half the buffer
bias, which follows Vt/R so that gm times RZ
holds over the corners; 96 um2 for matching;
8qI of both buffers reaches A through R2} 870 320 0 0 0.2 0.2 {}
T {as MN} 870 450 0 0 0.2 0.2 {}
T {as MN} 870 550 0 0 0.2 0.2 {}
T {2.45 pF couples the pull gate
to the push gate for class-AB
drive, three times the pull gate} 20 70 0 0 0.2 0.2 {}
T {Miller capacitor, 6.3 pF;
with RZ it leaves 60 to 69
degrees of X-loop margin on
the extracted core, crossing
over at 2.8 to 6.0 kHz} 215 60 0 0 0.2 0.2 {}
T {nulling resistor, three units, 25.6 Mohm at tt,
about twice 1/gm of the buffer, so its zero meets
the buffer's output pole; the buffer bias is
drawn with the same resistor, so the two stay
together over process and temperature} 415 316 0 0 0.2 0.2 {}
T {as RZ1} 600 170 0 0 0.2 0.2 {}
T {as RZ1} 600 70 0 0 0.2 0.2 {}
T {holds the pull gate at VBN: resets it while SETTLE is high, and is off with
its gate at VDD otherwise; its well on VBN leaves no junction on GN; while it
resets, its gate sits at MR's level, so it conducts MR's current over Vt
(about 6 nS at tt), well below CB's admittance near the X-loop crossover,
and still brings GN to VBN within a few ms at every corner} 320 622 0 0 0.2 0.2 {}
T {SETTLE inverter, pulls HOLD
to VDD; lvt for a firm pull
at ss_cold, off at the 1.8 V level} 20 420 0 0 0.2 0.2 {}
T {SETTLE inverter,
pulls HOLD to HREF} 20 600 0 0 0.2 0.2 {}
T {replica of MH at MS's current, so that MH's
forward current equals that current at every
corner} 700 770 0 0 0.2 0.2 {}
T {MR's sink, 0.1 to 0.25 nA from the
buffer bias; its level needs no accuracy} 700 890 0 0 0.2 0.2 {}
N 0 -560 720 -560 {}
N 720 -560 840 -560 {}
N 0 700 300 700 {}
N 300 700 720 700 {}
N 720 700 840 700 {}
N 720 -460 840 -460 {}
N 720 -360 840 -360 {}
N 720 -260 840 -260 {}
N 720 -160 840 -160 {}
N 720 -60 840 -60 {}
N 720 -560 720 -490 {}
N 840 -560 840 -460 {}
N 840 -460 840 -360 {}
N 840 -360 840 -260 {}
N 840 -260 840 -160 {}
N 840 -160 840 -60 {}
N 720 -430 720 -400 {}
N 720 -400 720 -390 {}
N 720 -330 720 -300 {}
N 720 -300 720 -290 {}
N 720 -230 720 -200 {}
N 720 -200 720 -190 {}
N 720 -130 720 -100 {}
N 720 -100 720 -90 {}
N 640 -460 640 -360 {}
N 640 -360 640 -310 {}
N 640 -310 640 -260 {}
N 640 -260 640 -160 {}
N 640 -460 680 -460 {}
N 640 -360 680 -360 {}
N 640 -260 680 -260 {}
N 640 -160 680 -160 {}
N 0 -310 640 -310 {}
N 0 -60 200 -60 {}
N 200 -60 400 -60 {}
N 400 -60 680 -60 {}
N 720 360 840 360 {}
N 720 460 840 460 {}
N 720 560 840 560 {}
N 840 360 840 460 {}
N 840 460 840 560 {}
N 840 560 840 700 {}
N 720 -30 720 0 {}
N 720 0 720 150 {}
N 720 150 720 330 {}
N 720 150 1300 150 {}
N 720 390 720 420 {}
N 720 420 720 430 {}
N 720 490 720 520 {}
N 720 520 720 530 {}
N 720 590 720 700 {}
N 620 360 620 380 {}
N 620 380 620 460 {}
N 620 460 620 560 {}
N 620 560 620 600 {}
N 620 360 680 360 {}
N 620 460 680 460 {}
N 620 560 680 560 {}
N 200 -60 200 -30 {}
N 200 30 200 380 {}
N 200 380 300 380 {}
N 300 380 620 380 {}
N 400 -60 400 -30 {}
N 400 30 400 300 {}
N 400 300 470 300 {}
N 470 300 540 300 {}
N 540 270 540 300 {}
N 540 170 540 200 {}
N 540 200 540 210 {}
N 540 70 540 100 {}
N 540 100 540 110 {}
N 540 0 540 10 {}
N 540 0 720 0 {}
N 480 430 480 490 {}
N 380 430 480 430 {}
N 480 550 480 600 {}
N 480 600 620 600 {}
N 480 520 560 520 {}
N 300 500 300 520 {}
N 300 520 300 540 {}
N 300 520 420 520 {}
N 420 520 440 520 {}
N 200 470 260 470 {}
N 200 470 200 520 {}
N 200 520 200 570 {}
N 200 570 260 570 {}
N 0 520 200 520 {}
N 300 420 300 440 {}
N 300 600 240 600 {}
N 240 600 240 850 {}
N 240 850 520 850 {}
N 300 470 380 470 {}
N 300 570 380 570 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 800 0 0 {name=MR W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 900 0 0 {name=MS W=0.42 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 660 800 0 1 {name=l20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 480 900 0 0 {name=l21 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 660 900 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 950 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 400 850 0 0 {name=l24 sig_type=std_logic lab=HREF}
N 580 770 660 770 {}
N 580 800 660 800 {}
N 520 800 540 800 {}
N 520 800 520 850 {}
N 520 850 580 850 {}
N 580 830 580 850 {}
N 580 850 580 870 {}
N 480 900 540 900 {}
N 580 900 660 900 {}
N 580 930 580 950 {}
N 580 950 660 950 {}
