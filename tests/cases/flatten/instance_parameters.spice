* m=2 on an instance of a subcircuit would be dropped by the flattener
.subckt leaf A B
XR1 A B VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
.ends leaf
.subckt top A B
Xa A B leaf m=2
.ends top
