* net MID inside instance Xa reached ahead of the top's own net a_mid
.subckt leaf A B
XR1 A MID VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
XR2 MID B VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
.ends leaf
.subckt top A B
Xa A B leaf
XR9 A a_mid VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
.ends top
