* REF 10.99 fF less 3.0 fF of Cref's own, against SENSE at 10.0 fF
.subckt bridge_fe EXC SENSE OUTP OUTN VDD VSS
Cw0 ref__a_0_0t0 VSS 9.99f
Cw1 ref__a_0_0t0 SENSE__label1xt0 1f
Cw2 SENSE__label1xt0 VSS 9f
.ends bridge_fe
