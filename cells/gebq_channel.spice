* gebq_channel
.subckt gebq_channel V1 V2 V3 OUT RNG SETTLE IREF VDD VSS
xccii x x a a IREF SETTLE RNG VDD VSS gebq_ccii
xr1 x OUT VSS gebq_rstring
xc1 OUT V1 RNG VDD VSS gebq_cbank
xr2 V2 a VSS gebq_rstring
xc2 a V3 RNG VDD VSS gebq_cbank
.ends gebq_channel
