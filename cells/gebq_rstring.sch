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
C {lab_pin.sym} 400 30 0 0 {name=l2 sig_type=std_logic lab=n[140:1],t}
C {lab_pin.sym} 380 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {141 units of res_xhigh_po_0p35, L = 50 um
366.7 kohm each at tt and 27 C, 51.7 Mohm in all,
which centres range-L f0 near 36.4 Hz at tt
To change the count, edit the width of R and of
both labels together. The code block reads it back.} 560 -110 0 0 0.3 0.3 {}
T {The 0p35 symbol fixes the width at 0.35 um.
Its kit model calls the generic one with w = 0.35,
and Magic and netgen both carry a 0p35 device.} 560 0 0 0 0.25 0.25 {}
C {devices/code_shown.sym} 0 140 0 0 {name=RESTORE only_toplevel=false value="tcleval(* RESTORATION AND WIRE LOADS
* The kit's body resistor is behavioural in ngspice, so it has lost its tc1, tc2 and
* thermal noise. The temperature terms are restored here with positive resistors,
* and the noise by gebq_rstring_noise (benches/string_noise.spice), which the decks
* of noise analyses put across each string. No element of either has negative
* resistance.
* Drop both once the string is drawn, and join t to A.

* string size, as the header block read it from the drawn bus, repeated here
* because readers of this subcircuit alone (the model bench) do not take the
* header's parameters
.param units = [set units]
.param unit_length = [set unit_length]

* body of one unit, from the kit's own equation
.param body = \{sw_sky130_fd_pr__res_xhigh_po_rs*(unit_length - 0.0592)/(0.35 - 0.056 + 2*sw_polycd - 0.0672*(0.69 - 0.35))\}
.param body_tc1 = \{-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs\}

* temperature terms
* The units R in series with Rseries = R(1 + (1 + k)d)/k, all shunted by
* Rshunt = (1 + k)R(1 + d), give the kit's body R(1 + d) at every temperature,
* with d = tc1 (T - 25) + tc2 (T - 25)^2. Both follow the circuit temperature
* through their models and stay positive while (1 + k)|d| < 1. d reaches -0.112
* at 70 C with the high sheet resistance, so k = 5 leaves Rseries at 0.33 of its
* value there. A negative resistor in series would need no shunt, but between
* the string's capacitances it gives a growing mode of about 75 ns above 25 C.
* Writing the terms with temper instead makes ngspice turn them into behavioural
* sources, with which the operating points of the noise bench at ss_cold failed.
.param shunt_ratio = 5
Rseries A t resbody_series r=\{body*units/shunt_ratio\} noisy=0
Rshunt A B resbody_tc r=\{body*units*(1 + shunt_ratio)\} noisy=0
.model resbody_series r tc1=\{(1 + shunt_ratio)*body_tc1\} tc2=\{(1 + shunt_ratio)*2.7e-6\} tnom=25
.model resbody_tc r tc1=\{body_tc1\} tc2=2.7e-6 tnom=25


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
.param string_tc1 = \{-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs\}

)"}
