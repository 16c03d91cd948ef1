v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 30 0 0 {name=p2 lab=BOT}
C {ipin.sym} -400 60 0 0 {name=p3 lab=RNG}
C {iopin.sym} -400 90 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0[10:0] W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=BOT}
T {range H unit
11 squares of 30 um, 20.0 pF
30 um is the largest square that
Magic's generator draws} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CX[34:0] W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l3 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 400 30 0 1 {name=l4 sig_type=std_logic lab=E}
T {extension, 35 squares, 63.6 pF
needed 60 pF + 3 x 0.47 pF + 4 x 0.44 pF = 63.2 pF
0.47 pF at OUT: load 0.30, wiring 0.03,
top strap 0.01, string end 0.14
0.44 pF: node E seen through the extension,
present in range H only, so counted four times} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN1 L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 sig_type=std_logic lab=E}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 820 30 0 1 {name=l7 sig_type=std_logic lab=M}
C {lab_pin.sym} 820 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {two fingers of 0.42 um, the narrowest
with a model, drawn around one drain strip,
so E touches only 0.12 um2 of n+} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN2 L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 sig_type=std_logic lab=M}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 1220 30 0 1 {name=l11 sig_type=std_logic lab=BOT}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {same as MN1
the T is at most 7.3 kohm at ss_cold,
at any plate level} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=M}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=RNG}
C {lab_pin.sym} 20 170 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {smallest lvt pfet
holds M at VDD in range H, so MN1
has its gate below both its terminals} 60 240 0 0 0.2 0.2 {}
C {devices/code_shown.sym} -400 600 0 0 {name=ESTIMATED_WIRE_LOADS only_toplevel=false value="* ESTIMATED WIRE LOADS
* Met3 bottom plates over substrate at 12.37 aF/um2 and 40.99 aF/um (Magic sky130A.tech,
* extract style ngspice). The extension shares one plate of 215.3 x 153.6 um (7 x 5 squares),
* the unit one of 338.7 x 30.3 um (11 in a row). Drop this block once the bank is drawn.
Cplate_e E VSS 0.440p
Cplate_bot BOT VSS 0.157p

* met4 top-plate straps beside the arrays, 100 x 1 um
Cstrap_top TOP VSS 8f

* met1 from the extension plate to the drain strip of MN1, 20 x 0.3 um
Cwire_e E VSS 2f"}
