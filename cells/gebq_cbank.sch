v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 1 {name=p1 lab=TOP}
C {iopin.sym} 0 200 0 1 {name=p2 lab=BOT}
C {ipin.sym} 0 50 0 0 {name=p3 lab=RNG}
C {iopin.sym} 0 320 0 1 {name=p4 lab=VDD}
C {iopin.sym} 0 360 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -100 0 0 {name=C0[10:0] W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {range H unit
11 squares of 30 um, 20.0 pF
30 um is the largest square that
Magic's generator draws} 10 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=CX[35:0] W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {extension, 36 squares, 65.6 pF
needed 60 pF + 3 x 0.59 pF + 4 x 0.72 pF = 64.7 pF
0.59 pF at OUT: load 0.30, wiring 0.03,
drawn top-plate wiring 0.12, string end 0.14
0.72 pF: node E as drawn, 0.60 to VSS, 0.12 to BOT,
present in range H only, so counted four times
35 squares left the channel's ratio 1 % above
3.84 at ff_hot; the 36th centres it, and the
strings are four units shorter to hold f0} 500 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 0 0 0 {name=MN1 L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 400 -40 0 1 {name=l1 sig_type=std_logic lab=E}
C {lab_pin.sym} 480 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {two fingers of 0.42 um, the narrowest
with a model, drawn around one drain strip,
so E touches only 0.12 um2 of n+} 800 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 100 0 0 {name=MN2 L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 100 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {same as MN1
the T is at most 7.3 kohm at ss_cold,
at any plate level} 800 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -20 0 0 {name=MP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 560 50 0 0 {name=l4 sig_type=std_logic lab=M}
C {lab_pin.sym} 660 -70 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -20 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -20 0 0 {name=l7 sig_type=std_logic lab=RNG}
T {smallest lvt pfet
holds M at VDD in range H, so MN1
has its gate below both its terminals} 800 -100 0 0 0.2 0.2 {}
N 0 -200 200 -200 {}
N 200 -200 400 -200 {}
N 0 200 200 200 {}
N 200 200 400 200 {}
N 200 -200 200 -130 {}
N 200 -70 200 200 {}
N 400 -200 400 -130 {}
N 400 -70 400 -40 {}
N 400 -40 400 -30 {}
N 400 0 480 0 {}
N 400 30 400 50 {}
N 400 50 400 70 {}
N 400 130 400 200 {}
N 400 100 480 100 {}
N 320 0 360 0 {}
N 320 0 320 50 {}
N 320 50 320 100 {}
N 320 100 360 100 {}
N 0 50 320 50 {}
N 660 10 660 50 {}
N 400 50 560 50 {}
N 560 50 660 50 {}
N 660 -70 660 -50 {}
N 660 -20 740 -20 {}
N 580 -20 620 -20 {}
