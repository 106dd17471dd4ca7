.subckt
XR1 A B VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
.ends
