* A reduced reference with its cascodes in the writer's form: MN1 on N1 under
* the cascode MC1, which drains into PG, MS1 also on PG, dummies on VSS.
.subckt mirror NG N1 VSS
XD_1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XR_1 NG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X1_1 N1 NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XD_2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends mirror
.subckt cascode G D S VSS
XD_1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM_1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XD_2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends cascode
.subckt diode PG VDD
XM_1 PG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.ends diode
.subckt fe_amp INP INN OUTP OUTN VDD VSS
Xmirror NG N1 VSS mirror
Xmc1 VCN PG N1 VSS cascode
Xdiode PG VDD diode
Xms1 PG X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
Xmp2 P2 PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
Xmc2 NG VCP P2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.ends fe_amp
