.subckt top A B
R1 A B
.ends top
