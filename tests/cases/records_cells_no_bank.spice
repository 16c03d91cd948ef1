* gebq_ccii
.subckt gebq_ccii X XS Y Z IREF SETTLE VDD VSS
XM1 X Y VDD VDD sky130_fd_pr__pfet_01v8 l=0.18 w=64
+ nf=1 m=1
Cmiller X Z 6.3p
.ends gebq_ccii

* gebq_rstring
.SUBCKT GEBQ_RSTRING A B VSS
.param units = 141
XR[1] A n[1] VSS sky130_fd_pr__res_xhigh_po_0p35 l=50 mult=1 m=1
XR[0] n[1] B VSS sky130_fd_pr__res_xhigh_po_0p35 l=50 mult=1 m=1
.ENDS GEBQ_RSTRING

