* A reduced reference in the writer's form: one MN1 finger each way round,
* MS1 also on PG, dummies on VSS.
.subckt mirror NG PG VSS
XD_1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XR_1 NG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X1_1 PG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X1_2 VSS NG PG VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XD_2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends mirror
.subckt diode PG VDD
XM_1 PG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.ends diode
.subckt chain A B VSS
XR1 A MID VSS sky130_fd_pr__res_high_po_1p41 l=33.3
XR2 MID B VSS sky130_fd_pr__res_high_po_1p41 l=33.3
.ends chain
.subckt fe_amp INP INN OUTP OUTN VDD VSS
Xmirror NG PG VSS mirror
Xdiode PG VDD diode
Xms1 PG X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
Xrs VDD X VSS chain
Xmp2 NG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.ends fe_amp
