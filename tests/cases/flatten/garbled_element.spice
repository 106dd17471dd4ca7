.subckt top A B
Q1 A B VSUB npn
.ends top
