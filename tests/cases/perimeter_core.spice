* gebq_ccii, extracted by Magic
.subckt gebq_ccii X XS Y Z IREF SETTLE VDD VSS
X0 VSS dbr dbr VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X77 Z mc VSS sky130_fd_pr__res_xhigh_po
+ w=1.41 l=3.48861k m=2
X12 glb Y sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw550 pc3 ps 9.328e-16
.ends gebq_ccii
