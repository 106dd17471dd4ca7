.subckt top A B
R1 A r=1k 5
.ends top
