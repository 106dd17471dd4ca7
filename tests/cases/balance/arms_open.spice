* The SENSE arm is cut between its second and third segments.
.subckt bridge_fe EXC SENSE OUTP OUTN VDD VSS
X0 EXC__label0xt1 net_1_2__a_1t0 VSS sky130_fd_pr__res_high_po_1p41 l=33.3
X1 net_1_2__a_1t1 net_3_4 VSS sky130_fd_pr__res_high_po_1p41 l=33.3
X2 net_3_4 REF VSS sky130_fd_pr__res_high_po_1p41 l=33.3
X3 SENSE__label1xt3 net_7_8__a_2t0 VSS sky130_fd_pr__res_high_po_1p41 l=33.3
X4 net_7_8__a_2t0 net_9_9 VSS sky130_fd_pr__res_high_po_1p41 l=33.3
X5 net_5_6 EXC VSS sky130_fd_pr__res_high_po_1p41 l=33.3
X6 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=33.3
X7 SENSE REF OUTP OUTN VDD VSS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
Rw0 net_1_2__a_1t0 net_1_2__a_1t1 10.5
Rw1 EXC EXC__label0xt1 2.0
Cw0 net_1_2__a_1t0 VSS 3e-15
Cw1 net_1_2__a_1t1 VDD 1e-15
Cw2 net_1_2__a_1t0 net_1_2__a_1t1 5e-15
Cw3 net_3_4 net_7_8__a_2t0 0.5e-15
Cw4 net_3_4 VSS 2.5e-15
Cw5 net_5_6 VSS 4.5e-15
Cw6 net_7_8 VSS 1.5e-15
Cw7 REF VSS 6e-15
Cw8 SENSE__label1xt3 VSS 3e-15
.ends bridge_fe
