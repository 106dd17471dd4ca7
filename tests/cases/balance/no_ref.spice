* no node of REF
.subckt bridge_fe EXC SENSE OUTP OUTN VDD VSS
Cw0 refx__a_0_0t0 VSS 4e-15
Cw1 SENSE__label1xt0 VSS 4e-15
.ends bridge_fe
