* cascade_wiring
* Channel 2's inputs as the chip wires them for the function that the including
* deck's lp, bp, nt and hp select (one of them 1), by the channel's own table:
* from FOUT, from VCM through 10 kohm, or to VSS. A wire is 1 ohm and a wire left
* out 1e15 ohm, so that one netlist serves every function under alterparam.
vcmb scmb 0 dc {vcm}
rcmb scmb vcmb 10k
rw1_fout fout v1b {1/(nt+hp+1e-15)}
rw1_rest v1b 0 {1/(1-nt-hp+1e-15)}
rw2_fout fout v2b {1/(lp+nt+1e-15)}
rw2_rest v2b vcmb {1/(1-lp-nt+1e-15)}
rw3_fout fout v3b {1/(bp+1e-15)}
rw3_rest v3b 0 {1/(1-bp+1e-15)}
