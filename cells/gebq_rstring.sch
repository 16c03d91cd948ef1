v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -60 0 1 {name=p1 lab=A}
C {iopin.sym} 0 -30 0 1 {name=p2 lab=B}
C {iopin.sym} 0 0 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 0 0 0 {name=R[134:0]
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l1 sig_type=std_logic lab=B,n[134:1]}
C {lab_pin.sym} 400 30 0 0 {name=l2 sig_type=std_logic lab=n[134:1],A}
C {lab_pin.sym} 380 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {135 units of res_xhigh_po_0p35, L = 50 um
366.7 kohm each at tt and 27 C, 49.5 Mohm in all,
which with the drawn banks centres range-L f0
between its limits at ss_cold and ff_hot
The count is also drawn by layout/gebq_rstring.tcl and
given to the benches by benches/string_size.spice. LVS
merges the series units, so the string bench checks
the count against the extracted string's resistance.} 560 -130 0 0 0.3 0.3 {}
T {The 0p35 symbol fixes the width at 0.35 um.
Its kit model calls the generic one with w = 0.35,
and Magic and netgen both carry a 0p35 device.} 560 50 0 0 0.25 0.25 {}
