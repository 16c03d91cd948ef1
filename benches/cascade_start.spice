* cascade_start
* The including cascade deck's operating points start from a plain Newton
* solve from benches/cascade_guess.spice, and fall back to ngspice's gmin and
* source stepping only when it fails. The channel's decks skip the plain solve
* (benches/dc_start.spice), which from their guess at X, A and OUT alone
* overflowed in a string's body or found a false point. At ss_cold gmin
* stepping on the cascade fell through to true gmin stepping or a transient
* ramp in five of the ac deck's eight points, while Newton from the corner's
* own levels converged in under a hundred iterations in every one (Design
* failures, "Cascade operating point by Newton from its own levels").
* Up to 5000 iterations, because near the point Newton can creep for
* thousands of them (1087 on the noise deck's default solver at ss_cold, 3049
* on one mismatch sample there), where gmin stepping would start again from
* nothing.
.option itl1=5000

* NODE E SHUNTS
* In range H each bank's node E floats between two switches that are off, on
* about 2 fS of junction leakage, and Newton resolves its level slowly. At
* ss_cold a solve from the right levels took 4614 iterations with E left
* alone and 72 with 1 fS from each E to VSS. E meets the signal nodes only
* through the banks' capacitors, so the shunt moves no signal node at DC. It
* takes E from 0.16 to 0.10 V at ss_cold, which moves E's junction
* capacitance, well under a femtofarad, beside its 0.44 pF.
rshunt_e11 xdut.xch1.xc1.e 0 1e15
rshunt_e12 xdut.xch1.xc2.e 0 1e15
rshunt_e21 xdut.xch2.xc1.e 0 1e15
rshunt_e22 xdut.xch2.xc2.e 0 1e15
