# Amplifier sizing

The amplifier is two PMOS pairs of pfet5_finger (W 10 um, L 1 um) with res_high_po loads to VSS, biased from a constant-gm reference. MP1 (4 fingers, diode) and MP2 (16 fingers, K = 4) share a gate, and RB (18 segments) in MP2's source sets I*RB = n*UT*ln(K). MP2 sits in its own n-well tied to its source, because with its bulk at VDD the body effect takes n out of that relation and the gain then follows n. MN1 and MN2 force equal branch currents, and MN3 (40 fingers) copies twenty times the branch current into MPT, the 2-finger diode of the tail mirror. The tails are 2 fingers for the preamplifier and 20 fingers for each side of the second stage.

The preamplifier pair has 40 fingers a side (two rows of 20, W*L = 400 um2), so each finger carries the same current as a finger of MP1 and the pair and the reference sit at one current density. Its gain is then (I_d/Iref)*ln(K)*RL1/RB, a ratio of resistors, with I_d/Iref = 10. The pair's n-well is tied to VDD: with a gate at 0 V and an output level of A1*n*UT, the pair needs the body effect's extra source voltage to stay saturated at ss_hot. RL1 is 10 segments a side, which brings the gain to 10 (13 segments would give 12.8 with this body bias). The second stage is degenerated, as the second review's case 1 asks: split sources, 4 segments in parallel between them (gm*Rdeg/2 about 1), 24 fingers a side and one segment of load a side, which keeps its output pole above 1.3 MHz with 10 pF on each output. The start-up pulls the pfet gates down through MS1 while RS (80 segments) holds its gate high, and MS2 (40 fingers, on the nfet gate line) releases it once the reference runs.

## At the corners

`tclsh design/sizing.tcl` writes the schematic of fe_amp from design/bridge_fe.tcl, runs ngspice on it and on one pfet finger at each corner, and prints the table below. It was run on 2026-12-21 and made every figure in this section. The bandwidth is where the gain falls to 0.707 of its value at 1 kHz. Gains are at 100 kHz, noise is referred to the input, and the offset is a hand value from the kit's mismatch coefficients (pfet Vth 12 mV*um, res_high_po sheet 2.06 %*um).

| Quantity | Unit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| supply current | uA | 252.9 | 276.0 | 244.0 |
| reference branch | uA | 0.552 | 0.603 | 0.530 |
| preamplifier finger current | uA | 0.1450 | 0.1599 | 0.1389 |
| preamplifier gm/Id | 1/V | 23.2 | 18.1 | 28.5 |
| slope factor n |  | 1.50 | 1.47 | 1.53 |
| inversion coefficient, pairs and reference |  | 0.124 | 0.105 | 0.164 |
| preamplifier gain | V/V | 10.077 | 10.145 | 9.922 |
| second stage gain | V/V | 4.066 | 4.064 | 4.028 |
| second stage gain fall at 50 mV input | % | 0.35 | 0.33 | 0.46 |
| bandwidth | MHz | 1.51 | 1.29 | 1.79 |
| input noise at 100 kHz | nV/rtHz | 11.50 | 14.46 | 9.25 |
| preamplifier noise, ngspice | nV/rtHz | 11.42 | 14.37 | 9.18 |
| preamplifier noise, hand | nV/rtHz | 15.08 | 18.46 | 12.57 |
| offset, 3 sigma | mV | 2.57 | 2.58 | 2.57 |
| input capacitance, differential | pF | 1.391 | 1.368 | 1.408 |
| input capacitance, common mode | pF | 0.249 | 0.243 | 0.256 |
| preamplifier output level | V | 0.461 | 0.608 | 0.369 |
| preamplifier tail node | V | 1.409 | 1.288 | 1.483 |
| output level | V | 0.890 | 1.168 | 0.714 |

Both stages are within their gain budget (10 and 4, each within 5 %) at every corner.

The inversion coefficient is worked out from gm/Id with the EKV form gm*n*UT/Id = 2/(1 + sqrt(1 + 4*IC)), with n from a finger at 10 nA. It is 0.10 to 0.16, a little over the plan's 0.1, yet the preamplifier gain moves by only 2.2 % over the three corners (9.92 to 10.15), and the second stage's by 1 % (4.03 to 4.07).

The noise is under half the 30 nV/rtHz row at every corner, 14.5 nV/rtHz at ss_hot. The plan sets the preamplifier's tail to the smallest current that meets 25 nV/rtHz at ss_hot. Scaling the noise as 1/sqrt(I) that would be about a third of the present 10 uA, but RL1 would then have to triple to hold the gain, and the preamplifier's pole would fall by the same factor, taking the bandwidth (1.29 MHz at ss_hot) below the 1 MHz row. The tail current is therefore set by bandwidth, not by noise.

The supply current is 244 to 276 uA against the 300 uA row. The second stage takes about 200 uA of it, where the plan had 60 uA, because the degeneration of case 1 needs a gm of about 1 mS a side with only 8 kOhm of load.

With 5 mV at the input, 50 mV reaches the second stage, and its gain falls by under 0.5 % (the fifth row), well inside the 5 % that case 1 sets.

## Hand noise against ngspice

The hand noise of the preamplifier takes each side's shot noise 2*q*I and the two loads' thermal noise, referred by the side's gm from the operating point. It comes out about 32 % above ngspice's .noise of the same netlist at each corner. The kit's pfet_g5v0d10v5 uses BSIM4's holistic channel noise (tnoimod 1), which in this weak-inversion pair gives about half of 2*q*I. At tt, ngspice's 115 nV/rtHz at the preamplifier output less the 51 nV/rtHz of the two loads leaves 10.2 nV/rtHz at the input for the pair, against 14.3 nV/rtHz from 2*q*I, so the channel noise is about 0.51 times 2*q*I. The 10 % check of the comparison in tests/sizing.test fails and stays in as a listed miss (tests/misses.txt).
