* gebq_follow
* XS is the X side of the input pair, joined to X by the level above, so that
* the loop can be broken outside the follower.
* RNG sets the tail as in the core: range L's load on X carries each bank's
* extension and its bottom plate, and a quarter of the OTA's Gm keeps the
* crossover below the poles that they add, while the follower's lag at range
* L's f0 stays what it is at range H's.
.subckt gebq_follow X XS Y IREF SETTLE RNG VDD VSS
xbias IREF bias_p tail VDD VSS bias_n RNG gebq_bias
xota Y XS drive tail SETTLE VDD VSS IREF gebq_ota
xxbuf drive X bias_n bias_p SETTLE VDD VSS IREF gebq_xbuf
.ends gebq_follow
