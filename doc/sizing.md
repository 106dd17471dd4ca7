# Amplifier sizing

The amplifier is two PMOS pairs of pfet5_finger (W 10 um, L 1 um) with res_high_po loads to VSS, biased from a constant-gm reference. MP1 (4 fingers, diode) and MP2 (17 fingers, K = 4.25) share a gate, and RB (15 segments) in MP2's source sets I*RB = n*UT*ln(K). MP2 sits in its own n-well tied to its source, because with its bulk at VDD the body effect takes n out of that relation and the gain then follows n. MN1 and MN2 force equal branch currents, and MN3 (40 fingers) copies twenty times the branch current into MPT, the 2-finger diode of the tail mirror. The tails are 2 fingers for the preamplifier and 12 fingers for each side of the second stage. MN1, MN3, MP2 and the preamplifier's tail are cascoded, so that the bias does not follow the supply (doc/supply.md).

The preamplifier pair has 40 fingers a side (two rows of 20, W*L = 400 um2), so each finger carries the same current as a finger of MP1 and the pair and the reference sit at one current density. Its gain is then (I_d/Iref)*ln(K)*RL1/RB, a ratio of resistors, with I_d/Iref = 10. This holds for exact copies only. The reference and its mirrors work in weak inversion, so device mismatch moves the gain, and samples at tt and ss_cold fail the preamp_gain row. The pair's n-well is tied to VDD: with a gate at 0 V and an output level of A1*n*UT, the pair needs the body effect's extra source voltage to stay saturated at ss_hot. RL1 is 10 segments a side. The second stage is degenerated: split sources, 5 segments in parallel between them, 20 fingers a side and one segment of load a side, which keeps its output pole above 1.3 MHz with 10 pF on each output. The pair had 24 fingers a side until the cascodes went in; the smaller pair puts less capacitance on PRE_P and PRE_N and took the bandwidth on the extraction at ss_hot from 1.048 to 1.107 MHz (doc/supply.md). The start-up pulls the pfet gates down through MS1 while RS (36 segments) holds its gate high, and MS2 (88 fingers, on the nfet gate line) releases it once the reference runs. RS was 80 segments and MS2 40 fingers until the cascodes went in; the shorter RS gave back the height that the cascodes took, at about 7 uA more supply current at ff_hot.

## Supply current over the five corners

Every current of the constant-gm bias follows T/R, so the supply is highest hot with low resistors (ff_hot). With second-stage tails of 20 fingers each the schematic drew 380 uA at ff_hot against the 300 uA row and the plan's 285 uA budget. The second stage took about 90 % of it. We cut its tails to 12 fingers each, six times the reference instead of ten, and widened RDEG from 4 to 5 segments in parallel so that its gain stays at 4. The supply then came to 245 uA at ff_hot. The preamplifier and the reference were unchanged, so its gain, noise and pole stayed where they were, and the bandwidth fell from 1.29 to 1.26 MHz at ss_hot, still its worst corner. With the cascodes, their bias stacks and the shorter RS of the start-up, the schematic draws 258.4 uA at ff_hot (table below).

The lighter degeneration (gm*Rdeg/2 about 0.6 instead of 1) makes the second stage's gain fall more at 50 mV of input, 2.1 % at ss_cold against 0.5 % before, inside the 5 % that the second review's case 1 allows. In signoff's imbalance_offset bench the worst error is 11.2 % at ss_cold, against the 20 % row.

## At the corners

`tclsh design/sizing.tcl` writes the schematic of fe_amp from design/bridge_fe.tcl, runs ngspice on it and on single pfet fingers at each corner of the specification, and prints the table below. It was run on 2026-12-22 on commit bde65f5, the design with its cascodes and K = 4 (16 fingers in MP2), and made every figure in this section. MP2 has 17 fingers since the rails were pinned along their length. On the schematic that raises the bias by about 4.4 % over the table's, ln(4.25)/ln(4), and on the extraction it makes up for the 4.2 % that the pinned rails took away (doc/supply.md, Feed of the rails). The bandwidth is where the gain falls to 0.707 of its value at 1 kHz. Gains are at 100 kHz, noise is referred to the input, and the offset is a hand value from the kit's mismatch coefficients (pfet Vth 12 mV*um, res_high_po sheet 2.06 %*um).

| Quantity | Unit | tt | ss_hot | ff_cold | ff_hot | ss_cold |
|---|---|---|---|---|---|---|
| supply current | uA | 178.1 | 193.5 | 171.3 | 258.4 | 128.0 |
| supply current, hand | uA | 169.7 | 184.6 | 161.9 | 246.6 | 123.1 |
| reference branch | uA | 0.576 | 0.633 | 0.545 | 0.838 | 0.411 |
| reference branch, hand | uA | 0.555 | 0.614 | 0.520 | 0.821 | 0.395 |
| slope factor n of MP1 and MP2 |  | 1.83 | 1.83 | 1.85 | 1.85 | 1.85 |
| DIBL gain of MP2 over MP1 |  | 1.009 | 1.011 | 1.009 | 1.015 | 1.006 |
| preamplifier finger current | uA | 0.1416 | 0.1549 | 0.1343 | 0.2042 | 0.1015 |
| preamplifier gm/Id | 1/V | 23.3 | 18.1 | 28.5 | 18.0 | 28.9 |
| slope factor n |  | 1.50 | 1.47 | 1.53 | 1.46 | 1.54 |
| inversion coefficient, pairs and reference |  | 0.123 | 0.103 | 0.161 | 0.120 | 0.134 |
| preamplifier gain | V/V | 9.871 | 9.881 | 9.633 | 9.667 | 9.816 |
| second stage gain | V/V | 3.978 | 4.062 | 3.877 | 3.913 | 3.995 |
| second stage gain fall at 50 mV input | % | 1.03 | 0.63 | 1.50 | 0.54 | 1.79 |
| bandwidth | MHz | 1.57 | 1.32 | 1.86 | 1.74 | 1.42 |
| input noise at 100 kHz | nV/rtHz | 11.62 | 14.66 | 9.39 | 13.05 | 10.57 |
| preamplifier noise, ngspice | nV/rtHz | 11.56 | 14.60 | 9.34 | 12.99 | 10.52 |
| preamplifier noise, hand | nV/rtHz | 15.26 | 18.76 | 12.78 | 16.48 | 14.51 |
| offset, 3 sigma | mV | 2.58 | 2.58 | 2.58 | 2.58 | 2.58 |
| input capacitance, differential | pF | 1.372 | 1.345 | 1.381 | 1.418 | 1.308 |
| input capacitance, common mode | pF | 0.247 | 0.240 | 0.253 | 0.247 | 0.247 |
| preamplifier output level | V | 0.450 | 0.589 | 0.357 | 0.591 | 0.354 |
| preamplifier tail node | V | 1.408 | 1.286 | 1.482 | 1.222 | 1.550 |
| output level | V | 0.560 | 0.740 | 0.442 | 0.754 | 0.433 |

Both stages are within their gain budget (10 and 4, each within 5 %) at every corner. The preamplifier gain runs from 9.63 at ff_cold to 9.88 at ss_hot, and the second stage's from 3.88 to 4.06. On the extraction the preamplifier gain comes out about 1 % higher (doc/supply.md).

The inversion coefficient is worked out from gm/Id with the EKV form gm*n*UT/Id = 2/(1 + sqrt(1 + 4*IC)), with n from a finger at 10 nA and its bulk at VDD, as in the pairs. It is 0.10 to 0.16, a little over the plan's 0.1.

## Supply current by hand

The hand value takes the bias equation I*RB = n*UT*ln(K*g) with n from a finger at 10 nA with its bulk at its source, as in MP1 and MP2 (1.83 to 1.85), and g the ratio of two fingers' currents at one gate voltage, one as a diode and one with its drain at MP2's level. With MP2 under its cascode its drain sits near MP1's level, and g is 1.006 to 1.015. Before the cascodes MP2's drain sat 1.5 V further from its source than MP1's, and g was 1.14 to 1.21. MN3 copies the branch twenty times into MPT, the tails copy MPT 1 + 2*6 times, the two cascode bias stacks draw one and two branch currents, and RS draws VDD over 36 segments. The hand value is 4 to 6 % under the simulation at every corner, which is mostly the moderate-inversion part of the reference (inversion coefficient 0.12) left out of the weak-inversion equation, and the second stage's tails, which draw more than MPT because they sit at a larger source-drain voltage. Without g and with n taken at the pairs' body bias (1.50) the hand value of the design before the cascodes came out 32 % low. tests/sizing.test holds the supply current at tt within 25 % of the hand value, which fails a factor of 2 either way.

## Noise

The noise is under half the 30 nV/rtHz row at every corner, 14.7 nV/rtHz at ss_hot. The plan sets the preamplifier's tail to the smallest current that meets 25 nV/rtHz at ss_hot. Scaling the noise as 1/sqrt(I) that would be about a third of the present 10 uA, but RL1 would then have to triple to hold the gain, and the preamplifier's pole would fall by the same factor, taking the bandwidth below the 1 MHz row. The tail current is therefore set by bandwidth, not by noise.

The hand noise of the preamplifier takes each side's shot noise 2*q*I and the two loads' thermal noise, referred by the side's gm from the operating point. It comes out about 32 % above ngspice's .noise of the same netlist at tt. The kit's pfet_g5v0d10v5 uses BSIM4's holistic channel noise (tnoimod 1), which in this weak-inversion pair gives about half of 2*q*I. At tt, ngspice's 115 nV/rtHz at the preamplifier output less the 51 nV/rtHz of the two loads leaves 10.2 nV/rtHz at the input for the pair, against 14.3 nV/rtHz from 2*q*I, so the channel noise is about 0.51 times 2*q*I. The 10 % check of the comparison in tests/sizing.test fails and stays in as a listed miss (tests/misses.txt).

## Start-up

In signoff's startup bench as it then was (ramps of 1 us and 1 ms, run to 1.2 ms) with the start-up left out (fault startup_removed), the tail stayed off at ff_cold and ss_cold (tail ratio 0.0002) and started by itself at tt, ss_hot and ff_hot. The reference has no stable off state at any corner, though, and at the cold corners it only starts slowly (doc/startup.md).
