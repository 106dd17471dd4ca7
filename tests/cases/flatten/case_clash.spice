* XR1 of leaf in instance Xa and Xa_R1 of top fold to one name
.subckt leaf A B
XR1 A B VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
.ends leaf
.subckt top A B
Xa A B leaf
XA_R1 A B VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
.ends top
