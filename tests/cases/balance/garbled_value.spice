* a wiring capacitor whose value does not parse
.subckt bridge_fe EXC SENSE OUTP OUTN VDD VSS
Cw0 ref__a_0_0t0 VSS 4.0e-15x
Cw1 SENSE__label1xt0 VSS 4e-15
.ends bridge_fe
