* Cref alone: 3.0 fF of top-plate wiring, the REF-REF capacitor not counted
.subckt fe_cref REF VSS
X0 REF__label0xt1 VSS__label1xt2 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Rw0 REF__label0xt1 REF__label0xn2 1.5
Cw0 REF__label0xt1 VSS 2e-15
Cw1 REF__label0xn2 VSS 1e-15
Cw2 REF__label0xt1 REF__label0xn2 5e-15
.ends fe_cref
