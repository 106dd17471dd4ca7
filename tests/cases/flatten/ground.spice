* net 0 inside an instance stays the global ground
.subckt leaf A
C1 A 0 1p
.ends leaf
.subckt top A
Xa A leaf
R1 A 0 1k
.ends top
