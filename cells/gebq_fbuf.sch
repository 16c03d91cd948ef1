v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=IN}
C {opin.sym} 1300 150 0 0 {name=p2 lab=OUT}
C {ipin.sym} 300 380 0 0 {name=p3 lab=VBN}
C {iopin.sym} 0 -160 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 700 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -60 0 0 {name=MP W=96 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=MN W=384 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 460 0 0 {name=MN2 W=384 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 560 0 0 {name=MN3 W=384 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 720 420 0 1 {name=l1 sig_type=std_logic lab=PN1}
C {lab_wire.sym} 720 520 0 1 {name=l2 sig_type=std_logic lab=PN2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CC W=50 L=50 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 540 40 0 0 {name=RZ3 L=54 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 540 140 0 0 {name=RZ2 L=54 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 540 240 0 0 {name=RZ1 L=54 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_wire.sym} 470 300 0 0 {name=l3 sig_type=std_logic lab=MC}
C {lab_wire.sym} 540 200 0 1 {name=l4 sig_type=std_logic lab=RZ1}
C {lab_wire.sym} 540 100 0 1 {name=l5 sig_type=std_logic lab=RZ2}
C {lab_pin.sym} 520 40 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 140 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 240 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {push, lvt at W/L = 48 straight from VDD: at the
pull's current its gate sits at 0.16 V (ss_cold) to
0.57 V (ff_hot), near the OTA's mirror diode, which
keeps the OTA's systematic offset under 0.3 mV; no
series cap, which would degenerate the one half that
drives the output} 870 -120 0 0 0.2 0.2 {}
T {pull, three W = 384, L = 4 in series: a class-A
sink of eight times the Widlar diode's current,
66 nA at tt (48 to 96 nA over the corners and
IREF), three times the first cut's with the rest
of the follower, so that the push's gm puts the output pole
above the crossover under channel 2's input
network; L kept for the mirror from NB, so gm
times RZ follows Vt/R over the corners} 870 320 0 0 0.2 0.2 {}
T {as MN} 870 450 0 0 0.2 0.2 {}
T {as MN} 870 550 0 0 0.2 0.2 {}
T {gates on VBN, with no coupling capacitor to the
push gate: such a capacitor starts uncharged at
power-up, which at ss_cold left a class-AB buffer
at a tenth of its current and the X loop in a
limit cycle until its hold had charged it} 20 420 0 0 0.2 0.2 {}
T {Miller capacitor, 15 pF in three units: with the
OTA's Gm it puts the crossover near
10 kHz in range H at tt (5 to 15 kHz
over the corners and IREF), so that
FOUT follows Y within 2 % to 2 kHz} 215 60 0 0 0.2 0.2 {}
T {nulling resistor, three units of 54 um, 0.9 Mohm
at tt: about 1.8/gm of the push, which keeps the
Miller zero in the left half-plane and above the
crossover; a longer one flattens the loop gain past
the zero and droops FOUT; same poly as the bias,
so R gm tracks over the corners} 415 316 0 0 0.2 0.2 {}
T {as RZ1} 600 170 0 0 0.2 0.2 {}
T {as RZ1} 600 70 0 0 0.2 0.2 {}
N 0 -160 720 -160 {}
N 720 -160 840 -160 {}
N 720 -160 720 -90 {}
N 840 -160 840 -60 {}
N 720 -60 840 -60 {}
N 0 -60 400 -60 {}
N 400 -60 680 -60 {}
N 720 -30 720 0 {}
N 720 0 720 150 {}
N 720 150 720 330 {}
N 720 150 1300 150 {}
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
N 720 390 720 420 {}
N 720 420 720 430 {}
N 720 490 720 520 {}
N 720 520 720 530 {}
N 720 590 720 700 {}
N 620 360 680 360 {}
N 620 460 680 460 {}
N 620 560 680 560 {}
N 620 360 620 380 {}
N 620 380 620 460 {}
N 620 460 620 560 {}
N 300 380 620 380 {}
N 720 360 840 360 {}
N 720 460 840 460 {}
N 720 560 840 560 {}
N 840 360 840 460 {}
N 840 460 840 560 {}
N 840 560 840 700 {}
N 0 700 720 700 {}
N 720 700 840 700 {}
