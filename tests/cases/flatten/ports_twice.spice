.subckt leaf A a
XR1 A a VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
.ends leaf
.subckt top A B
Xa A B leaf
.ends top
