* two levels round kit devices, with an inner net (VSUB) that is no port
.subckt leaf A B
XR1 A MID VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
XR2 MID B VSUB sky130_fd_pr__res_high_po_1p41 l=33.3
.ends leaf
.subckt pair IN OUT VSS
Xtop IN HALF leaf
Xbottom HALF OUT leaf
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
.ends pair
.subckt top EXC SENSE VSS
Xa EXC SENSE VSS pair
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends top
