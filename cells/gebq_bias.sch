v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IREF}
C {opin.sym} -400 30 0 0 {name=p2 lab=VBP}
C {opin.sym} -400 60 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -400 90 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {reference diode at 10 nA; L = 4 um, as the buffer sinks it sets} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MTN W=48 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {24 nA into the tail mirror diode, 2.4 times the reference} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MTD W=32 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 820 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {tail mirror diode; lvt for 0.27 V Vsg at 3 nA; also sets the buffers' push limit} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MTAIL W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {pair tail, 30 nA, 1.25 times the mirror diode, for the X-loop gain at the range-H centre at ff_hot; it runs short of headroom at the positive peak at ss_cold, which the parts below it tolerate better than a crushed part} 1260 40 0 0 0.2 0.2 {}
