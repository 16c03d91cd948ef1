* gebq_rstring, extracted by Magic
.subckt gebq_rstring A B VSS
X0 A n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
X1 n1 B VSS sky130_fd_pr__res_xhigh_po_0p35 l=50
