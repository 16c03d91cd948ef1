v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -60 0 1 {name=p1 lab=A}
C {iopin.sym} 0 -30 0 1 {name=p2 lab=B}
C {iopin.sym} 0 0 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 0 0 0 {name=R[140:0]
L=50
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l1 sig_type=std_logic lab=B,n[140:1]}
C {lab_pin.sym} 400 30 0 0 {name=l2 sig_type=std_logic lab=n[140:1],A}
C {lab_pin.sym} 380 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {141 units of res_xhigh_po_0p35, L = 50 um
366.7 kohm each at tt and 27 C, 51.7 Mohm in all,
which centres range-L f0 near 36.4 Hz at tt
To change the count, edit the width of R and of
both labels together. The code block reads it back.} 560 -110 0 0 0.3 0.3 {}
T {The 0p35 symbol fixes the width at 0.35 um.
Its kit model calls the generic one with w = 0.35,
and Magic and netgen both carry a 0p35 device.} 560 0 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 0 140 0 0 {name=LOADS only_toplevel=false value="tcleval(* WIRE LOADS
* string size, as the header block read it from the drawn bus, repeated here
* because readers of this subcircuit alone (the model bench) do not take the
* header's parameters
.param units = [set units]

* li1 jumpers between units, 0.24 fF each (Magic sky130A.tech, locali 36.99 aF/um2 and
* 40.70 aF/um over 2.0 x 0.5 um), lumped half at each end
Cjumper_a A VSS \{units*0.12f\}
Cjumper_b B VSS \{units*0.12f\}
)"}
C {devices/code_shown.sym} 0 -460 0 0 {name=SIZE only_toplevel=false place=header value="tcleval(* STRING SIZE AND BODY
* Read from the drawn bus, with the body of one unit from the kit's own equation, at
* the top level, so that the noise injector of benches/string_noise.spice sizes itself
* from the same figures.
.param string_units = [set units 0; for \{set i 0\} \{$i < [xschem get instances]\} \{incr i\} \{if \{[xschem getprop instance $i model] eq \{res_xhigh_po_0p35\}\} \{set units [expr \{[scan [xschem getprop instance $i name] R%*c%d] + 1\}]; set unit_length [xschem getprop instance $i L]\}\}; set units]
.param string_unit_length = [set unit_length]
.param string_body = \{sw_sky130_fd_pr__res_xhigh_po_rs*(string_unit_length - 0.0592)/(0.35 - 0.056 + 2*sw_polycd - 0.0672*(0.69 - 0.35))\}

)"}
