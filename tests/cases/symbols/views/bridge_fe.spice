.subckt bridge_fe EXC SENSE OUTP OUTN VDD VSS
R1 EXC SENSE 1k
.ends bridge_fe
