.subckt leaf A B
XR1 A B VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
Xinner A B top
.ends leaf
.subckt top A B
Xa A B leaf
.ends top
