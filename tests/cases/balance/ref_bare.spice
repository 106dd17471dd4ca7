* REF is on the resistors and on a capacitor to itself, with no wiring capacitor off it
.subckt bridge_fe EXC SENSE OUTP OUTN VDD VSS
Rw0 ref__a_0_0t0 ref__a_0_0t1 4.2
Cw0 ref__a_0_0t0 ref__a_0_0t1 4e-15
Cw1 SENSE__label1xt0 VSS 4e-15
.ends bridge_fe
