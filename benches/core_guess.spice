* core_guess
* Newton's first guess at the extracted core's own nodes, at each corner's and
* range's levels, and a plain Newton solve from it ahead of gmin stepping, for
* a channel deck on the drawn core that the guess at X, A and OUT alone
* (benches/first_guess.spice) does not bring to a DC point. On the core with
* the buffers' push at 24/12 and the well followers at 80/1, the noise deck's
* gmin stepping at ss_cold in range H found pairs of the strings' nodes
* singular and fell to a transient ramp, and in range L to true gmin stepping
* (Design failures, "Noise deck's point from a ramp on the split core"). The
* nodes are named inside xdut.xccii, so a deck with the Verilog-A view in the
* core's place must not include this file: a .nodeset on a missing node with
* a parameter value stops ngspice. The including deck sets rangel, and the
* supply gives the corner.

* LEVELS
* Fractions of VCM from the noise deck's operating point on the drawn core
* at each corner and range (op, gmin stepping).
.param core_ss = {vdd < 0.585 ? 1 : 0}
.param core_ff = {vdd > 0.63 ? 1 : 0}
.param core_tt = {1 - core_ss - core_ff}
.func core_at(tt_h, tt_l, ss_h, ss_l, ff_h, ff_l) {guess*(core_tt*(tt_h + rangel*(tt_l - tt_h)) +
+ core_ss*(ss_h + rangel*(ss_l - ss_h)) + core_ff*(ff_h + rangel*(ff_l - ff_h)))}
*                               tt H   tt L   ss H   ss L   ff H   ff L
.param core_drive  = {core_at(1.173, 1.173, 0.653, 0.654, 1.752, 1.752)}
.param core_tail   = {core_at(1.414, 1.278, 1.610, 1.478, 1.151, 1.022)}
.param core_bias_n = {core_at(1.151, 1.151, 1.367, 1.367, 0.860, 0.860)}
.param core_bias_p = {core_at(1.024, 1.024, 0.511, 0.511, 1.592, 1.592)}
.param core_gate   = {core_at(0.623, 0.623, 0.412, 0.410, 0.891, 0.887)}

.nodeset v(xdut.xccii.drive)={core_drive} v(xdut.xccii.tail)={core_tail}
+ v(xdut.xccii.bias_n)={core_bias_n} v(xdut.xccii.bias_p)={core_bias_p}
+ v(xdut.xccii.xxbuf_gn)={core_bias_n} v(xdut.xccii.xzbuf_gn)={core_bias_n}
+ v(xdut.xccii.xota_gla)={core_gate} v(xdut.xccii.xota_glb)={core_gate} v(xdut.xccii.xota_glc)={core_gate}
+ v(xdut.xccii.xota_gra)={core_gate} v(xdut.xccii.xota_grb)={core_gate} v(xdut.xccii.xota_grc)={core_gate}
+ v(xdut.xccii.xota_ry)={core_gate} v(xdut.xccii.xota_rx)={core_gate}

* START
* A plain Newton solve first, up to 5000 iterations, since near the point
* Newton can creep for a thousand of them; gmin stepping follows only if it
* fails. This file takes the place of benches/dc_start.spice.
.option itl1=5000
