* gebq_ccii
.subckt gebq_ccii X Y Z IREF SETTLE VDD VSS
xbias IREF bias_p tail VDD VSS gebq_bias
xota Y X drive tail SETTLE VDD VSS gebq_ota
xxbuf drive X IREF bias_p SETTLE VDD VSS gebq_xbuf
xzbuf drive Z IREF bias_p SETTLE VDD VSS gebq_zbuf
.ends gebq_ccii
