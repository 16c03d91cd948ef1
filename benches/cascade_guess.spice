* cascade_guess
* Newton's first guess at the cascade's nodes, at the level guess that the
* including deck sets (VCM, or 0 for a start from a supply at 0 V), as
* benches/first_guess.spice gives the channel's. The cascade has a second DC
* solution at ss_cold, with channel 1's OUT near 0.1 V, the follower's input
* parts near cut-off and its quasi-floating gates off their followers, which
* gmin stepping and a transient ramp both reached from the channel's guess
* alone (Design failures, "Cascade operating point at ss_cold"). Each block's
* OTA output, tail, bias lines, pull gates and quasi-floating gates with their
* followers are therefore guessed too, at the corner's and the range's own
* levels: tt's fractions put bias_p 0.15 V and the gates 80 mV off at
* ss_cold. The deck's rangel gives the range, and the supply the corner,
* since it is the one corner parameter that every deck sees.

* LEVELS
* Fractions of VCM from the low-pass cascade's operating point at each corner
* and range, solved by gmin stepping in copies of cascade_ac's deck on
* d5b03c6 run by hand with the shunts of benches/cascade_start.spice (op),
* both channels' cores averaged; the follower's OTA output and tail from
* copies of cascade_power's deck with its class-A buffer, both ranges (op).
* The class-A buffer has no pull gate of its own to guess.
* Their nodes lie within 7 mV of each other, the two ranges differ at the
* tails and gates alone, and the signal nodes sit within 9 mV of VCM.
.param guess_ss = {vdd < 0.585 ? 1 : 0}
.param guess_ff = {vdd > 0.63 ? 1 : 0}
.param guess_tt = {1 - guess_ss - guess_ff}
.func guess_at(tt_h, tt_l, ss_h, ss_l, ff_h, ff_l) {guess*(guess_tt*(tt_h + rangel*(tt_l - tt_h)) +
+ guess_ss*(ss_h + rangel*(ss_l - ss_h)) + guess_ff*(ff_h + rangel*(ff_l - ff_h)))}
*                                tt H   tt L   ss H   ss L   ff H   ff L
.param core_drive   = {guess_at(1.172, 1.172, 0.651, 0.651, 1.753, 1.752)}
.param core_tail    = {guess_at(1.383, 1.246, 1.566, 1.433, 1.152, 1.017)}
.param core_bias_n  = {guess_at(1.151, 1.151, 1.367, 1.367, 0.860, 0.860)}
.param core_bias_p  = {guess_at(1.024, 1.024, 0.511, 0.511, 1.592, 1.592)}
.param core_gn      = {guess_at(1.151, 1.151, 1.366, 1.367, 0.860, 0.860)}
.param core_gate    = {guess_at(0.581, 0.580, 0.350, 0.347, 0.869, 0.858)}
.param follow_drive = {guess_at(1.115, 1.116, 0.586, 0.586, 1.705, 1.705)}
.param follow_tail  = {guess_at(1.434, 1.300, 1.619, 1.491, 1.177, 1.043)}
.param follow_bias_n = {guess_at(1.152, 1.152, 1.368, 1.368, 0.860, 0.860)}
.param follow_bias_p = {guess_at(1.022, 1.022, 0.508, 0.508, 1.592, 1.592)}
.param follow_gate  = {guess_at(0.590, 0.589, 0.363, 0.361, 0.874, 0.862)}

* SIGNAL NODES
.nodeset v(xdut.xch1.x)={guess} v(xdut.xch1.a)={guess} v(xdut.outa)={guess}
+ v(fout)={guess} v(xdut.xch2.x)={guess} v(xdut.xch2.a)={guess} v(out)={guess}

* CHANNEL 1
.nodeset v(xdut.xch1.xccii.drive)={core_drive} v(xdut.xch1.xccii.tail)={core_tail}
+ v(xdut.xch1.xccii.bias_n)={core_bias_n} v(xdut.xch1.xccii.bias_p)={core_bias_p}
+ v(xdut.xch1.xccii.xxbuf_gn)={core_gn} v(xdut.xch1.xccii.xzbuf_gn)={core_gn}
+ v(xdut.xch1.xccii.xota_gla)={core_gate} v(xdut.xch1.xccii.xota_glb)={core_gate} v(xdut.xch1.xccii.xota_glc)={core_gate}
+ v(xdut.xch1.xccii.xota_gra)={core_gate} v(xdut.xch1.xccii.xota_grb)={core_gate} v(xdut.xch1.xccii.xota_grc)={core_gate}
+ v(xdut.xch1.xccii.xota_ry)={core_gate} v(xdut.xch1.xccii.xota_rx)={core_gate}

* FOLLOWER
.nodeset v(xdut.xfollow.drive)={follow_drive} v(xdut.xfollow.tail)={follow_tail}
+ v(xdut.xfollow.bias_n)={follow_bias_n} v(xdut.xfollow.bias_p)={follow_bias_p}
+ v(xdut.xfollow.xota_gla)={follow_gate} v(xdut.xfollow.xota_glb)={follow_gate} v(xdut.xfollow.xota_glc)={follow_gate}
+ v(xdut.xfollow.xota_gra)={follow_gate} v(xdut.xfollow.xota_grb)={follow_gate} v(xdut.xfollow.xota_grc)={follow_gate}
+ v(xdut.xfollow.xota_ry)={follow_gate} v(xdut.xfollow.xota_rx)={follow_gate}

* CHANNEL 2
.nodeset v(xdut.xch2.xccii.drive)={core_drive} v(xdut.xch2.xccii.tail)={core_tail}
+ v(xdut.xch2.xccii.bias_n)={core_bias_n} v(xdut.xch2.xccii.bias_p)={core_bias_p}
+ v(xdut.xch2.xccii.xxbuf_gn)={core_gn} v(xdut.xch2.xccii.xzbuf_gn)={core_gn}
+ v(xdut.xch2.xccii.xota_gla)={core_gate} v(xdut.xch2.xccii.xota_glb)={core_gate} v(xdut.xch2.xccii.xota_glc)={core_gate}
+ v(xdut.xch2.xccii.xota_gra)={core_gate} v(xdut.xch2.xccii.xota_grb)={core_gate} v(xdut.xch2.xccii.xota_grc)={core_gate}
+ v(xdut.xch2.xccii.xota_ry)={core_gate} v(xdut.xch2.xccii.xota_rx)={core_gate}
