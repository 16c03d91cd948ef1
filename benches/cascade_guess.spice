* cascade_guess
* Newton's first guess at the cascade's nodes, at the level guess that the
* including deck sets (VCM, or 0 for a start from a supply at 0 V), as
* benches/first_guess.spice gives the channel's. The cascade has a second DC
* solution at ss_cold, with channel 1's OUT near 0.1 V, the follower's input
* parts near cut-off and its quasi-floating gates off their followers, which
* gmin stepping and a transient ramp both reached from the channel's guess
* alone (Design failures, "Cascade operating point at ss_cold"). Each block's
* OTA output, tail, bias lines, pull gates and quasi-floating gates with their
* followers are therefore guessed too, at their tt levels as fractions of VDD
* (the follower's class-A buffer has no pull gate of its own).
.nodeset v(xdut.xch1.x)={guess} v(xdut.xch1.a)={guess} v(xdut.outa)={guess}
+ v(fout)={guess} v(xdut.xch2.x)={guess} v(xdut.xch2.a)={guess} v(out)={guess}
.nodeset v(xdut.xch1.xccii.drive)={1.17*guess} v(xdut.xch1.xccii.tail)={1.38*guess}
+ v(xdut.xch1.xccii.bias_n)={1.15*guess} v(xdut.xch1.xccii.bias_p)={1.02*guess}
+ v(xdut.xch1.xccii.xxbuf_gn)={1.15*guess} v(xdut.xch1.xccii.xzbuf_gn)={1.15*guess}
+ v(xdut.xch1.xccii.xota_gla)={0.64*guess} v(xdut.xch1.xccii.xota_glb)={0.64*guess} v(xdut.xch1.xccii.xota_glc)={0.64*guess}
+ v(xdut.xch1.xccii.xota_gra)={0.64*guess} v(xdut.xch1.xccii.xota_grb)={0.64*guess} v(xdut.xch1.xccii.xota_grc)={0.64*guess}
+ v(xdut.xch1.xccii.xota_ry)={0.64*guess} v(xdut.xch1.xccii.xota_rx)={0.64*guess}
.nodeset v(xdut.xfollow.xf.drive)={1.17*guess} v(xdut.xfollow.xf.tail)={1.43*guess}
+ v(xdut.xfollow.xf.bias_n)={1.15*guess} v(xdut.xfollow.xf.bias_p)={1.02*guess}
+ v(xdut.xfollow.xf.xota.gla)={0.64*guess} v(xdut.xfollow.xf.xota.glb)={0.64*guess} v(xdut.xfollow.xf.xota.glc)={0.64*guess}
+ v(xdut.xfollow.xf.xota.gra)={0.64*guess} v(xdut.xfollow.xf.xota.grb)={0.64*guess} v(xdut.xfollow.xf.xota.grc)={0.64*guess}
+ v(xdut.xfollow.xf.xota.ry)={0.64*guess} v(xdut.xfollow.xf.xota.rx)={0.64*guess}
.nodeset v(xdut.xch2.xccii.drive)={1.17*guess} v(xdut.xch2.xccii.tail)={1.38*guess}
+ v(xdut.xch2.xccii.bias_n)={1.15*guess} v(xdut.xch2.xccii.bias_p)={1.02*guess}
+ v(xdut.xch2.xccii.xxbuf_gn)={1.15*guess} v(xdut.xch2.xccii.xzbuf_gn)={1.15*guess}
+ v(xdut.xch2.xccii.xota_gla)={0.64*guess} v(xdut.xch2.xccii.xota_glb)={0.64*guess} v(xdut.xch2.xccii.xota_glc)={0.64*guess}
+ v(xdut.xch2.xccii.xota_gra)={0.64*guess} v(xdut.xch2.xccii.xota_grb)={0.64*guess} v(xdut.xch2.xccii.xota_grc)={0.64*guess}
+ v(xdut.xch2.xccii.xota_ry)={0.64*guess} v(xdut.xch2.xccii.xota_rx)={0.64*guess}
