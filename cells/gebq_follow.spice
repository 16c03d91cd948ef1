* gebq_follow
* XS is the X side of the input pair, joined to X by the level above, so that
* the loop can be broken outside the follower.
* Its bias leaf and OTA are the core's at three times every width but the
* reference diode's, so that every current is three times the core's at
* the core's densities: the follower's offset falls by the root of 3 and
* its poles stay. RNG runs the tail at a quarter in range L, as in the
* core, so that the follower's crossover, and with it its lag at f0,
* follows range L's f0 as the channels' do.
.subckt gebq_follow X XS Y IREF SETTLE RNG VDD VSS
xbias IREF bias_p tail VDD VSS bias_n RNG gebq_fbias
xota Y XS drive tail SETTLE VDD VSS IREF gebq_fota
xxbuf drive X bias_n VDD VSS gebq_fbuf
.ends gebq_follow
