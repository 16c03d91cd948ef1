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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -60 0 0 {name=MP W=24 L=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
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
T {push half, matched to the X buffer
so that Iz follows Ix; as large for
the offset} 870 -90 0 0 0.2 0.2 {}
T {push cap, four W = 27, L = 4 in series: 6 nA at
tt from the fold diode, whose length it keeps, so
it follows the Widlar with the pull (4.1 to 8.8 nA
over IREF and the corners, against 2.9 nA for the
range-L band-pass tone's peak at ff_hot); it keeps
Z from holding A at VDD against R2} 870 -500 0 0 0.2 0.2 {}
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
T {Miller capacitor, 6.3 pF,
as in the X buffer, so that
the Z copy's current follows
the X buffer's in band as at
DC; both Miller branches load
the OTA output, and the X-loop
margin counts them} 215 60 0 0 0.2 0.2 {}
T {nulling resistor, three units, 25.6 Mohm at tt,
as in the X buffer and drawn with the buffer
bias's poly, so that the copy's Miller branch
matches the X buffer's over process and
temperature} 415 316 0 0 0.2 0.2 {}
T {as RZ1} 600 170 0 0 0.2 0.2 {}
T {as RZ1} 600 70 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1000 0 0 {name=HA W=8.4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 970 0 1 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 1000 0 0 {name=l31 sig_type=std_logic lab=HG}
C {lab_pin.sym} 140 1030 0 1 {name=l32 sig_type=std_logic lab=HM}
C {lab_pin.sym} 140 1000 0 1 {name=l33 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1000 0 0 {name=HB W=8.4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l34 sig_type=std_logic lab=GN}
C {lab_pin.sym} 500 1000 0 0 {name=l35 sig_type=std_logic lab=HG}
C {lab_pin.sym} 540 1030 0 1 {name=l36 sig_type=std_logic lab=HM}
C {lab_pin.sym} 540 1000 0 1 {name=l37 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 1000 0 0 {name=HD W=3.36 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 970 0 1 {name=l38 sig_type=std_logic lab=HM}
C {lab_pin.sym} 900 1000 0 0 {name=l39 sig_type=std_logic lab=HG}
C {lab_pin.sym} 940 1030 0 1 {name=l40 sig_type=std_logic lab=HDR}
C {lab_pin.sym} 940 1000 0 1 {name=l41 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1340 0 0 {name=HU W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 1310 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1340 0 0 {name=l43 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 140 1370 0 1 {name=l44 sig_type=std_logic lab=HG}
C {lab_pin.sym} 140 1340 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1340 0 0 {name=HX W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1310 0 1 {name=l46 sig_type=std_logic lab=HDR}
C {lab_pin.sym} 500 1340 0 0 {name=l47 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 540 1370 0 1 {name=l48 sig_type=std_logic lab=HG}
C {lab_pin.sym} 540 1340 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 1340 0 0 {name=HS W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1310 0 1 {name=l50 sig_type=std_logic lab=HDR}
C {lab_pin.sym} 900 1340 0 0 {name=l51 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 940 1370 0 1 {name=l52 sig_type=std_logic lab=HS2}
C {lab_pin.sym} 940 1340 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 1480 0 0 {name=HT W=0.42 L=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1450 0 1 {name=l54 sig_type=std_logic lab=HS2}
C {lab_pin.sym} 900 1480 0 0 {name=l55 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 940 1510 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1480 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {hold pair, two 8.4/2 in anti-series about HM: whichever
way the current flows, the device with its source on HM
carries at most ten times HD's current, so GN is pulled
back alike from above and below and a large swing on CB
cannot pump it; about 5 nS at rest, far below CB near the
X-loop crossover; wells on VBN, so GN keeps only a
zero-bias junction to VBN while SETTLE is low} 40 1080 0 0 0.2 0.2 {}
T {reference of the pair, W/L a tenth of HA's and
27 um2 for matching; as a diode from HM it sets
HG one drop below HM} 840 1080 0 0 0.2 0.2 {}
T {HD's current, two 0.42/15 mirrored from IREF:
28 pA at every corner, which the pair's own
current cannot move} 1060 1330 0 0 0.2 0.2 {}
T {joins HD's drain to HG while SETTLE is high} 440 1420 0 0 0.2 0.2 {}
T {lifts HG to VDD while SETTLE is low, which
cuts the pair off} 40 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 430 0 1 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 0 520 0 1 {name=l59 sig_type=std_logic lab=SETTLE}
C {ipin.sym} 0 1200 0 0 {name=p8 lab=IREF}
C {lab_pin.sym} 0 1200 0 1 {name=l60 sig_type=std_logic lab=IREF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 1600 0 0 {name=HV W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 140 1570 0 1 {name=l61 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 1600 0 0 {name=l62 sig_type=std_logic lab=SETTLE}
C {lab_pin.sym} 140 1630 0 1 {name=l63 sig_type=std_logic lab=HM}
C {lab_pin.sym} 140 1600 0 1 {name=l64 sig_type=std_logic lab=VBN}
T {ties HM to VBN while SETTLE is low, so that
the cut-off pair sits between two defined levels} 40 1660 0 0 0.2 0.2 {}
