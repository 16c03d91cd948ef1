* follow_start
* benches/follow_loop.sp's operating points start from a plain Newton solve
* from nodesets at each corner's own levels of channel 2's core and the
* follower, as the cascade's decks do (benches/cascade_start.spice and
* benches/cascade_guess.spice), and fall back to ngspice's gmin and source
* stepping only when it fails. From the channel's first guess alone (X, A,
* OUT, FOUT and Y) the deck's points came from gmin stepping
* (benches/dc_start.spice), which at ss_cold and 7 nA failed through source
* stepping in state nt_l and left a transient ramp's point with no loop gain,
* and at ff_hot fell from dynamic to true gmin stepping in two or three states
* a run (Design failures, "Drawn follower's loop bench on a false operating
* point at ss_cold"). From these levels every state at tt, ss_cold and ff_hot
* and at IREF 7 and 13 nA converged by Newton in 27 to 92 iterations.
* Up to 5000 iterations, as the cascade's decks allow, before gmin stepping
* would start again from nothing.
.option itl1=5000

* LEVELS
* Fractions of VCM at each corner, from the follow_loop deck's own points on
* the drawn core (push MP 24/12, FX and FY 80/1) and the drawn follower at
* three times the core's widths, solved by gmin stepping in copies of the deck
* that solved every state by op, run by hand under signoff's .spiceinit
* (ngbehavior=hsa), and averaged over the 16 states and both IREF ends, less
* the false point of nt_l at ss_cold and 7 nA. Over both IREF ends, both
* SETTLE states and the four loads each node lies within 0.04 of VCM of its
* fraction, except the tails. The deck sets the
* range by alter, so one level serves both ranges: the tails, which lie 0.13
* of VCM apart in range H and range L, take their mean and lie within 0.08 of
* it, and the other nets differ by at most 0.01 between the ranges. The core's
* levels lie within 0.02 of VCM of the range means of
* benches/core_guess.spice, which takes its range from a parameter rangel
* that this deck does not set. The cascade's levels do not serve: they were
* solved on the core and the one-times follower before the redraws (the gates
* 0.35 against 0.41 of VCM at ss_cold), under the cascade's names.
.param follow_ss = {vdd < 0.585 ? 1 : 0}
.param follow_ff = {vdd > 0.63 ? 1 : 0}
.param follow_tt = {1 - follow_ss - follow_ff}
.func follow_guess_at(tt, ss, ff) {guess*(follow_tt*tt + follow_ss*ss + follow_ff*ff)}
*                                              tt     ss     ff
.param follow_core_drive    = {follow_guess_at(1.189, 0.670, 1.760)}
.param follow_core_tail     = {follow_guess_at(1.345, 1.544, 1.101)}
.param follow_core_bias_n   = {follow_guess_at(1.146, 1.362, 0.855)}
.param follow_core_bias_p   = {follow_guess_at(1.029, 0.517, 1.597)}
.param follow_core_gn       = {follow_guess_at(1.139, 1.354, 0.853)}
.param follow_core_gate     = {follow_guess_at(0.627, 0.413, 0.890)}
.param follow_drive         = {follow_guess_at(1.117, 0.584, 1.707)}
.param follow_tail          = {follow_guess_at(1.341, 1.538, 1.102)}
.param follow_bias_n        = {follow_guess_at(1.149, 1.365, 0.857)}
.param follow_bias_p        = {follow_guess_at(1.027, 0.513, 1.595)}
.param follow_gate          = {follow_guess_at(0.620, 0.402, 0.888)}

* CHANNEL 2
* Its core's OTA output, tail, bias lines, pull gates and quasi-floating gates
* with their followers, as benches/cascade_guess.spice names them.
.nodeset v(xdut.xccii.drive)={follow_core_drive} v(xdut.xccii.tail)={follow_core_tail}
+ v(xdut.xccii.bias_n)={follow_core_bias_n} v(xdut.xccii.bias_p)={follow_core_bias_p}
+ v(xdut.xccii.xxbuf_gn)={follow_core_gn} v(xdut.xccii.xzbuf_gn)={follow_core_gn}
+ v(xdut.xccii.xota_gla)={follow_core_gate} v(xdut.xccii.xota_glb)={follow_core_gate}
+ v(xdut.xccii.xota_glc)={follow_core_gate} v(xdut.xccii.xota_gra)={follow_core_gate}
+ v(xdut.xccii.xota_grb)={follow_core_gate} v(xdut.xccii.xota_grc)={follow_core_gate}
+ v(xdut.xccii.xota_ry)={follow_core_gate} v(xdut.xccii.xota_rx)={follow_core_gate}

* FOLLOWER
* The same nets of the follower, whose class-A buffer has no pull gate.
.nodeset v(xfollow.drive)={follow_drive} v(xfollow.tail)={follow_tail}
+ v(xfollow.bias_n)={follow_bias_n} v(xfollow.bias_p)={follow_bias_p}
+ v(xfollow.xota_gla)={follow_gate} v(xfollow.xota_glb)={follow_gate}
+ v(xfollow.xota_glc)={follow_gate} v(xfollow.xota_gra)={follow_gate}
+ v(xfollow.xota_grb)={follow_gate} v(xfollow.xota_grc)={follow_gate}
+ v(xfollow.xota_ry)={follow_gate} v(xfollow.xota_rx)={follow_gate}

* NODE E SHUNTS
* In range H each of channel 2's banks holds its node E between two switches
* that are off, on junction leakage alone, and Newton resolves its level
* slowly: at ss_cold the range-H states took 83 to 955 iterations without
* these shunts and 41 to 92 with them (7 and 13 nA). E meets the signal
* nodes only through the banks' capacitors and the switches' junctions. Each
* shunt is a positive 1e15 ohm to VSS; at ss_cold it took E from 0.160 to
* 0.105 V and moved channel 2's X, A and OUT by at most 0.9 mV (7 and
* 13 nA), and each margin by at most 0.03 degrees (7 nA).
rshunt_e1 xdut.xc1.e 0 1e15
rshunt_e2 xdut.xc2.e 0 1e15
