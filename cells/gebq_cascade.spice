* gebq_cascade
* Channel 1's OUT (outa) has no port: it is a 50 Mohm node, and channel 1 is
* observed at FOUT. IREF feeds the three blocks' reference diodes joined, so
* the pin takes three times a channel's reference.
.subckt gebq_cascade V1A V2A V3A FOUT V1B V2B V3B OUT RNG SETTLE IREF VDD VSS
xch1 V1A V2A V3A outa RNG SETTLE IREF VDD VSS gebq_channel
xfollow FOUT FOUT outa IREF SETTLE RNG VDD VSS gebq_follow
xch2 V1B V2B V3B OUT RNG SETTLE IREF VDD VSS gebq_channel
.ends gebq_cascade
