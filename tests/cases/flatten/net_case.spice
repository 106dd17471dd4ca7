* nets MID and mid of one subcircuit are one net to ngspice
.subckt leaf A B
XR1 A MID VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
XR2 mid B VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
.ends leaf
.subckt top A B
Xa A B leaf
.ends top
