* gebq_follow
* XS is the X side of the input pair, joined to X by the level above, so that
* the loop can be broken outside the follower.
* RNG runs the tail at a quarter in range L, as in the core, so that the
* follower's crossover, and with it its lag at f0, follows range L's f0 as
* the channels' do, and range L draws less; the bias leaf is the core's own.
.subckt gebq_follow X XS Y IREF SETTLE RNG VDD VSS
xbias IREF bias_p tail VDD VSS bias_n RNG gebq_bias
xota Y XS drive tail SETTLE VDD VSS IREF gebq_ota
xxbuf drive X bias_n VDD VSS gebq_fbuf
.ends gebq_follow
