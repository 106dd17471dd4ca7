* extracted with resistance alone
.subckt bridge_fe EXC SENSE OUTP OUTN VDD VSS
Rw0 ref__a_0_0t0 ref__a_0_0t1 4.2
Rw1 SENSE__label1xt0 SENSE 3.1
.ends bridge_fe
