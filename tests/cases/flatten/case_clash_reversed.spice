* as case_clash.spice with the top's own device ahead of the instance
.subckt leaf A B
XR1 A B VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
.ends leaf
.subckt top A B
XA_R1 A B VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
Xa A B leaf
.ends top
