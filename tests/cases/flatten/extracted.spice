* one flat subcircuit with wire resistors and capacitors, as an RC extraction writes it
.subckt top A B VSS
X0 A__a_1_1t0 B VSS__label2xt1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
R0 A A__a_1_1t0 12.5
C0 A VSS 1.2f
.ends top
