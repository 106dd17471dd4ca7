* ports of the test macro, after another subcircuit
.subckt other A B
R1 A B 1k
.ends
.subckt cell A B
+ C Y
+ VDD VSS w=1
R1 A Y 1k
C1 B C 1p
.ends
