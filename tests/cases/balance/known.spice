* REF internal (lower case) at 11.5 fF, of which 3.0 are Cref's own, and SENSE
* a port (upper case) at 7.75 fF; 1.0 fF couples REF to SENSE
.subckt bridge_fe EXC SENSE OUTP OUTN VDD VSS
X0 EXC__label0xt1 ref__a_10_20t0 VSS sky130_fd_pr__res_high_po_1p41 l=33.3
X1 EXC__label0xt1 SENSE__label1xt3 VSS sky130_fd_pr__res_high_po_1p41 l=33.3
Rw0 ref__a_10_20t0 ref__a_10_20t1 12.5
Rw1 ref__a_10_20t1 REF 3.2
Cw0 ref__a_10_20t0 VSS 4e-15
Cw1 ref__a_10_20t1 VDD__label4xt2 3.5f
Cw2 ref__a_10_20t0 ref__a_10_20t1 7e-15
Cw3 ref__a_10_20t1 SENSE__label1xt3 1e-15
Cw4 REF VSS
+ 3e-15
Cw5 SENSE__label1xt3 VSS 4.75e-15
Cw6 SENSE VSS 2e-15
Cw7 SENSE__label1xt3 SENSE 9e-15
Cw8 OUTP__label2xt0 VSS 1e-14
.ends bridge_fe
