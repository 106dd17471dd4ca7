* net MID inside instance Xa and the top's own net a_mid fold to one name
.subckt leaf A B
XR1 A MID VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
XR2 MID B VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
.ends leaf
.subckt top A B
XR9 A a_mid VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
Xa a_mid B leaf
.ends top
