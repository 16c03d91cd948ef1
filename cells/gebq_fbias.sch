v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 40 0 0 {name=p1 lab=IREF}
C {opin.sym} 1880 -40 0 0 {name=p2 lab=VBP}
C {opin.sym} 840 0 0 0 {name=p3 lab=TAIL}
C {iopin.sym} 40 -260 0 1 {name=p4 lab=VDD}
C {iopin.sym} 40 260 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 1 {name=MREF W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 100 0 0 {name=MTN W=144 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 100 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {reference diode at 10 nA, the
core's own size, so that the
cascade's pin shares its current
equally among the three blocks} 20 150 0 0 0.2 0.2 {}
T {72 nA into the mirror diode,
7.2 times the reference: every
current of the follower is three
times the core's, by width, at the
core's current densities, which
cuts its offset by the root of 3
and keeps its poles} 400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 1 {name=MTD W=96 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=MT1 W=30 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -100 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {mirror diode, gate of the Widlar MB;
lvt for its Vsg on a 0.57 V rail} 120 -200 0 0 0.2 0.2 {}
T {pair tail MT1 to MT4, 90 nA at tt in range H,
5.6 times the fold diode, so that the OTA's Gm follows the
buffers' gm over IREF (0.70 of it at ss_cold
and 7 nA, 1.49 at ff_hot and 13 nA); no source
resistor, which would take about 67 mV of its
headroom at ss_cold, where it already runs
short at the positive peak, which the parts
below it tolerate better than a crushed part} 700 -250 0 0 0.2 0.2 {}
N 40 -260 380 -260 {}
N 380 -260 620 -260 {}
N 620 -260 660 -260 {}
N 40 260 180 260 {}
N 180 260 380 260 {}
N 380 260 660 260 {}
N 0 40 180 40 {}
N 180 40 260 40 {}
N 180 40 180 70 {}
N 220 100 260 100 {}
N 260 100 340 100 {}
N 260 40 260 100 {}
N 180 130 180 260 {}
N 380 130 380 260 {}
N 100 100 180 100 {}
N 380 100 460 100 {}
N 380 -260 380 -130 {}
N 620 -260 620 -130 {}
N 380 -70 380 -40 {}
N 380 -40 380 70 {}
N 380 -40 460 -40 {}
N 420 -100 460 -100 {}
N 460 -100 460 -40 {}
N 460 -40 460 40 {}
N 460 40 900 40 {}
N 620 -70 620 0 {}
N 620 0 840 0 {}
N 300 -100 380 -100 {}
N 620 -100 700 -100 {}
C {opin.sym} 1180 40 0 0 {name=p6 lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -20 0 0 {name=MB W=96 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1020 -80 0 0 {name=RB3 L=400 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1020 -140 0 0 {name=RB2 L=400 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1020 -200 0 0 {name=RB1 L=400 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 70 0 0 {name=NB W=48 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 140 0 0 {name=NB2 W=48 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 210 0 0 {name=NB3 W=48 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -80 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -140 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -200 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -20 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 70 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 140 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 210 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1020 -110 0 1 {name=l12 sig_type=std_logic lab=RB2}
C {lab_wire.sym} 1020 -170 0 1 {name=l13 sig_type=std_logic lab=RB1}
C {lab_wire.sym} 1020 -50 0 1 {name=l14 sig_type=std_logic lab=SB}
C {lab_wire.sym} 1020 110 0 1 {name=l15 sig_type=std_logic lab=NB1}
C {lab_wire.sym} 1020 180 0 1 {name=l16 sig_type=std_logic lab=NB2}
T {buffer and tail bias: a copy of the mirror
diode whose source sits I x RB below VDD, so
that its 8.1 nA at tt goes as Vt ln(72 nA / I) / RB;
the buffers' gm then follows their nulling
resistor, drawn as RB, over process and
temperature, and the tail follows it by the fold} 1130 -150 0 0 0.2 0.2 {}
T {three units of the buffers' nulling-resistor
poly, a third of the core's length for three
times its current} 1060 -250 0 0 0.2 0.2 {}
T {buffer pull reference, three units of the
pull stack's length at twice its width, so
the pull gates rest at half its current} 1130 60 0 0 0.2 0.2 {}
T {as NB} 1130 140 0 0 0.2 0.2 {}
T {as NB} 1130 200 0 0 0.2 0.2 {}
N 660 -260 1020 -260 {}
N 660 260 1020 260 {}
N 1020 -260 1020 -230 {}
N 1020 10 1020 40 {}
N 960 40 1020 40 {}
N 1020 40 1180 40 {}
N 960 40 960 70 {}
N 960 70 980 70 {}
N 960 70 960 140 {}
N 960 140 980 140 {}
N 960 140 960 210 {}
N 960 210 980 210 {}
N 1020 100 1020 110 {}
N 1020 170 1020 180 {}
N 1020 240 1020 260 {}
N 1020 -20 1100 -20 {}
N 1020 70 1100 70 {}
N 1020 140 1100 140 {}
N 1020 210 1100 210 {}
N 900 -20 900 40 {}
N 900 -20 980 -20 {}
C {lab_wire.sym} 700 40 0 0 {name=l17 sig_type=std_logic lab=VBM}
C {lab_pin.sym} 580 -100 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -100 0 1 {name=MTF W=21.6 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 70 0 0 {name=NF W=96 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 140 0 0 {name=NF2 W=96 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 210 0 0 {name=NF3 W=96 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 -100 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 70 0 0 {name=l20 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1760 70 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 140 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 210 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1680 110 0 1 {name=l24 sig_type=std_logic lab=NF1}
C {lab_wire.sym} 1680 180 0 1 {name=l25 sig_type=std_logic lab=NF2}
T {fold diode, lvt 7.2/4 at the mirror diode's
current density, so the push caps on VBP keep
their ratio to the tail and follow the Widlar too} 1780 -200 0 0 0.2 0.2 {}
T {fold, the NB stack at twice its width: 16.5 nA
at tt, twice the Widlar's current at every corner
and reference; a stack like NB, so that the copy
holds with the fold diode's drop at its drain} 1780 20 0 0 0.2 0.2 {}
T {as NF} 1780 130 0 0 0.2 0.2 {}
T {as NF} 1780 200 0 0 0.2 0.2 {}
N 1020 -260 1680 -260 {}
N 1020 260 1680 260 {}
N 1680 -260 1680 -130 {}
N 1600 -100 1680 -100 {}
N 1680 -70 1680 -40 {}
N 1680 -40 1680 40 {}
N 1720 -100 1760 -100 {}
N 1760 -100 1760 -40 {}
N 1680 -40 1760 -40 {}
N 1760 -40 1880 -40 {}
N 1600 70 1620 70 {}
N 1620 70 1640 70 {}
N 1620 70 1620 140 {}
N 1620 140 1640 140 {}
N 1620 140 1620 210 {}
N 1620 210 1640 210 {}
N 1680 100 1680 110 {}
N 1680 170 1680 180 {}
N 1680 240 1680 260 {}
N 1680 70 1760 70 {}
N 1680 140 1760 140 {}
N 1680 210 1760 210 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -480 0 0 {name=MT2 W=30 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -480 0 0 {name=l101 sig_type=std_logic lab=TG}
C {lab_pin.sym} 620 -510 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -450 0 1 {name=l103 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 -480 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -480 0 0 {name=MT3 W=30 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -480 0 0 {name=l105 sig_type=std_logic lab=TG}
C {lab_pin.sym} 780 -510 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -450 0 1 {name=l107 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 -480 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -480 0 0 {name=MT4 W=30 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 900 -480 0 0 {name=l109 sig_type=std_logic lab=TG}
C {lab_pin.sym} 940 -510 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 -450 0 1 {name=l111 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 940 -480 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -480 0 0 {name=SWL W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -480 0 0 {name=l113 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 1140 -510 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -450 0 1 {name=l115 sig_type=std_logic lab=TG}
C {lab_pin.sym} 1140 -480 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -480 0 0 {name=SWH W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -480 0 0 {name=l117 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 1300 -510 0 1 {name=l118 sig_type=std_logic lab=TG}
C {lab_pin.sym} 1300 -450 0 1 {name=l119 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1300 -480 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -480 0 0 {name=INP W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -480 0 0 {name=l121 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 1460 -510 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -450 0 1 {name=l123 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 1460 -480 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -480 0 0 {name=INN W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -480 0 0 {name=l125 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 1620 -510 0 1 {name=l126 sig_type=std_logic lab=RNGB}
C {lab_pin.sym} 1620 -450 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -480 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {ipin.sym} 0 -480 0 0 {name=p7 lab=RNG}
T {range L drops MT2 to MT4: SWL on RNG pulls
their gate TG to VDD, so the tail runs at a
quarter, as range L's f0 is a quarter of range H's;
their leakage at ff_hot counts in range L's tail} 560 -640 0 0 0.2 0.2 {}
T {range H passes VBP to TG through SWH on RNGB,
lvt for its rail-level gate; the switches carry
no DC current, so 0.42/1 suffices. SWL is not lvt,
so that an RNG low some 100 mV up stays off} 1100 -640 0 0 0.2 0.2 {}
T {RNGB at rail level: with RNG at 1.8 V
the pfet sees +1.2 V and is off, so the
inverter draws leakage alone} 1420 -640 0 0 0.2 0.2 {}
