* Cref as the primitive's test instance, top plate on TOP: 3.0 fF
.subckt mim_array TOP VSS
X0 TOP__label0xt1 VSS__label1xt2 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Cw0 TOP__label0xt1 VSS 2e-15
Cw1 TOP__label0xn2 VSS__label1xt2 1e-15
.ends mim_array
