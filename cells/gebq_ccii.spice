* gebq_ccii
* XS is the X side of the input pair, joined to X by the level above, so that
* the X loop can be broken outside the core.
.subckt gebq_ccii X XS Y Z IREF SETTLE RNG VDD VSS
xbias IREF bias_p tail VDD VSS bias_n RNG gebq_bias
xota Y XS drive tail SETTLE VDD VSS IREF gebq_ota
xxbuf drive X bias_n bias_p SETTLE VDD VSS IREF gebq_xbuf
xzbuf drive Z bias_n bias_p SETTLE VDD VSS IREF gebq_zbuf
.ends gebq_ccii
