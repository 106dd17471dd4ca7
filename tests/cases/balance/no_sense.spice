* no node of SENSE
.subckt bridge_fe EXC SENSED OUTP OUTN VDD VSS
Cw0 ref__a_0_0t0 VSS 4e-15
Cw1 SENSED__label1xt0 VSS 4e-15
.ends bridge_fe
