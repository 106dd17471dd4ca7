* fe_amp's instances and nets with a few devices in each primitive
.subckt fe_tail_mirror PT TAIL T2A T2B VDD
XD_1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XR_1 PT PT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X1_1 TAIL PT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X2_1 T2A PT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X3_1 T2B PT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X2_2 T2A PT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X3_2 T2B PT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.ends fe_tail_mirror
.subckt fe_pre_pair INP INN PRE_N PRE_P TAIL VDD
XA_1 PRE_N INP TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XB_1 PRE_P INN TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.ends fe_pre_pair
.subckt fe_second_pair PRE_N PRE_P OUTP OUTN T2A T2B VDD
XA_1 OUTP PRE_N T2A VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XB_1 OUTN PRE_P T2B VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.ends fe_second_pair
.subckt fe_rdeg T2A T2B VSS
R1 T2A T2B 40k
.ends fe_rdeg
.subckt fe_pre_loads PRE_N PRE_P VSS
RA PRE_N VSS 80k
RB PRE_P VSS 80k
.ends fe_pre_loads
.subckt fe_second_loads OUTP OUTN VSS
RA OUTP VSS 40k
RB OUTN VSS 40k
.ends fe_second_loads
.subckt fe_nmos_mirror NG PG PT VSS
XD_1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XR_1 NG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X1_1 PG NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X2_1 PT NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X2_2 PT NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends fe_nmos_mirror
.subckt fe_mp1 PG VDD
XM_1 PG PG VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.ends fe_mp1
.subckt fe_mp2 PG NG S2
XD_1 S2 S2 S2 S2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM_1 NG PG S2 S2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM_2 NG PG S2 S2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM_3 NG PG S2 S2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM_4 NG PG S2 S2 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.ends fe_mp2
.subckt fe_rb VDD S2 VSS
R1 VDD S2 140k
.ends fe_rb
.subckt fe_ms1 X PG VSS
XM_1 PG X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends fe_ms1
.subckt fe_ms2 NG X VSS
XM_1 X NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM_2 X NG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends fe_ms2
.subckt fe_rs VDD X VSS
R1 VDD X 640k
.ends fe_rs
.subckt fe_amp INP INN OUTP OUTN VDD VSS
Xfe_tail_mirror PT TAIL T2A T2B VDD fe_tail_mirror
Xfe_pre_pair INP INN PRE_N PRE_P TAIL VDD fe_pre_pair
Xfe_second_pair PRE_N PRE_P OUTP OUTN T2A T2B VDD fe_second_pair
Xfe_rdeg T2A T2B VSS fe_rdeg
Xfe_pre_loads PRE_N PRE_P VSS fe_pre_loads
Xfe_second_loads OUTP OUTN VSS fe_second_loads
Xfe_nmos_mirror NG PG PT VSS fe_nmos_mirror
Xfe_mp1 PG VDD fe_mp1
Xfe_mp2 PG NG S2 fe_mp2
Xfe_rb VDD S2 VSS fe_rb
Xfe_ms1 X PG VSS fe_ms1
Xfe_ms2 NG X VSS fe_ms2
Xfe_rs VDD X VSS fe_rs
.ends fe_amp
