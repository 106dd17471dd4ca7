* fe_amp, in the form of an RC extraction: pieces of a net are NET__*
.subckt fe_amp INP INN OUTP OUTN VDD VSS
X0 pg__a_10_20t1 ng__a_5_5t2 VSS__label7xt1 VSS__label7xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1 VSS__label7xt3 ng__a_5_5t4 pg VSS__label7xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X2 ng ng__a_5_5t2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X3 pg__a_10_20t5 x__a_1_1t0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=2
X5 pg pg__a_10_20t6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
Rw1 pg pg__a_10_20t1 89.35
Rw2 pg pg__a_10_20t5 12.5
Rw3 pg pg__a_10_20t6 3.1
Rw4 ng ng__a_5_5t2 7.0
Rw5 ng ng__a_5_5t4 7.0
C1 pg VSS 1.2f
C2 ng__a_5_5t4 pg__a_10_20t1 0.3f
.ends fe_amp
