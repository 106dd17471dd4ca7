* REF a port (upper case) at 11.5 fF and SENSE internal (lower case) at 7.75 fF
.subckt bridge_fe EXC REF OUTP OUTN VDD VSS
Cw0 REF__label1xt0 VSS 4e-15
Cw1 REF__label1xn5 VDD 3.5e-15
Cw2 REF__label1xt0 REF__label1xn5 7e-15
Cw3 sense__a_4_8t2 REF__label1xn5 1e-15
Cw4 REF VSS 3e-15
Cw5 sense__a_4_8t2 VSS 4.75e-15
Cw6 sense VSS__label5xt1 2e-15
Cw7 sense__a_4_8t2 sense 9e-15
.ends bridge_fe
