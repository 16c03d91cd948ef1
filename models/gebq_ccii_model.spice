* gebq_ccii, behavioural view
* The Verilog-A conveyor under the core's own name and ports, so that the
* channel and its decks take either view. SETTLE stays open, because the model
* has no gates to reset. The card gebq_ccii_fit comes from the model bench at
* the same corner.
.subckt gebq_ccii X XS Y Z IREF SETTLE RNG VDD VSS
nconveyor X XS Y Z IREF RNG VDD VSS gebq_ccii_fit
.ends gebq_ccii
