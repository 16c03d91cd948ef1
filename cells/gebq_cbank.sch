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
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=CX[34:0] W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {extension, 35 squares, 63.6 pF
needed 60 pF + 3 x 0.47 pF + 4 x 0.44 pF = 63.2 pF
0.47 pF at OUT: load 0.30, wiring 0.03,
top strap 0.01, string end 0.14
0.44 pF: node E seen through the extension,
present in range H only, so counted four times} 500 -250 0 0 0.2 0.2 {}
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
C {devices/code_shown.sym} 0 420 0 0 {name=ESTIMATED_WIRE_LOADS only_toplevel=false value="* ESTIMATED WIRE LOADS
* Met3 bottom plates over substrate at 12.37 aF/um2 and 40.99 aF/um (Magic sky130A.tech,
* extract style ngspice). The extension shares one plate of 215.3 x 153.6 um (7 x 5 squares),
* the unit one of 338.7 x 30.3 um (11 in a row). Drop this block once the bank is drawn.
Cplate_e E VSS 0.440p
Cplate_bot BOT VSS 0.157p

* met4 top-plate straps beside the arrays, 100 x 1 um
Cstrap_top TOP VSS 8f

* met1 from the extension plate to the drain strip of MN1, 20 x 0.3 um
Cwire_e E VSS 2f"}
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
