* an element the measure does not read
.subckt bridge_fe EXC SENSE OUTP OUTN VDD VSS
Cw0 REF VSS 4e-15
Cw1 SENSE VSS 4e-15
V1 REF VSS 1
.ends bridge_fe
