# Supply dependence of the bias

fe_amp takes every current from its constant-gm reference (doc/sizing.md). MP1 and MP2 share a gate, RB in MP2's source sets I*RB = n*UT*ln(K*g), and the nfet mirror of MN2 and MN1 returns MP2's current into MP1. MN3 copies the branch twenty times into MPT, the diode of the tail mirror, which feeds the preamplifier's tail and the second stage's two tails. The preamplifier's gain, (I_d/Iref)*ln(K)*RL1/RB, stays put only while every copy is exact.

A copy is exact when the output's drain sits at its diode's level. Before the cascodes five outputs did not, and their drains followed VDD, so channel-length modulation and drain-induced barrier lowering carried the supply into the bias current. On the schematic the current rose by about 12 % per volt at tt and 14 % per volt at ss_cold, and both gains rose with it. Four of the five outputs are now cascoded (The mend, below). The table names the nets as they were before the cascodes.

| Mirror | Output | Diode | Diode's level |
|---|---|---|---|
| MN1 | out1 of fe_nmos_mirror, on PG | MN2 | NG |
| MN3 | out2 of fe_nmos_mirror, on PT | MN2 | NG |
| MP2 | fe_mp2, on NG, source on S2 | MP1 (fe_mp1), from VDD to PG | MP1's source-drain voltage below S2, v(S2) - (v(VDD) - v(PG)) |
| Preamplifier tail | out1 of fe_tail_mirror, on TAIL | MPT | PT |
| Second-stage tails | out2 and out3 of fe_tail_mirror, on T2A and T2B | MPT | PT |

## Each mirror's share

We held each output's drain at its diode's level in turn, as an ideal cascode in a study deck. The instance's port goes to a new net (PG_held for MN1), a B source holds that net at the level in the table above through a 0 V source, and an F source draws the current of that 0 V source from the original net. Every run checks that the current drawn equals the held fingers' drain current within 0.1 %. The largest difference was 0.005 % of MP2's current, which is the gmin that ngspice places across the drain junctions and that the fingers' drain current leaves out.

The bias current is the preamplifier's tail current, read by a 0 V source between TAIL and the pair. The conditions are those of signoff's ac bench: both inputs at 0 V with 0.5 V and -0.5 V of ac, 10 pF on each output. The preamplifier gain is |v(PRE_P) - v(PRE_N)| over the input, and the second stage's gain is |v(OUTP) - v(OUTN)| over |v(PRE_P) - v(PRE_N)|, both at 100 kHz. Each change is against the same case at 3.3 V.

Run: `make supply-share`, which writes the schematic of fe_amp from the sources of commit eb655af, before the cascodes, and runs `tclsh study/supply/share.tcl` on it into build/study/supply, on 2026-12-22. Its 42 ngspice runs took 16 s, three at a time. The table is the script's build/study/supply/share.md, copied unchanged. tests/supply_share.test holds the netlist edits, the reading of the logs and one small run.

| Case | Corner | VDD (V) | Bias current (uA) | Change (%) | Preamplifier gain | Change (%) | Second stage gain | Change (%) | Supply current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| none | ss_cold | 3.0 | 7.716 | -4.24 | 9.207 | -4.74 | 3.906 | -2.38 | 110.1 |
| none | ss_cold | 3.3 | 8.058 | +0.00 | 9.665 | +0.00 | 4.001 | +0.00 | 115.3 |
| none | ss_cold | 3.6 | 8.387 | +4.08 | 10.100 | +4.51 | 4.087 | +2.17 | 120.3 |
| none | tt | 3.0 | 11.180 | -3.63 | 9.643 | -4.30 | 3.949 | -2.08 | 157.1 |
| none | tt | 3.3 | 11.601 | +0.00 | 10.076 | +0.00 | 4.033 | +0.00 | 163.6 |
| none | tt | 3.6 | 12.005 | +3.48 | 10.489 | +4.09 | 4.109 | +1.90 | 169.7 |
| MN1 at NG | ss_cold | 3.0 | 7.638 | -4.05 | 9.123 | -4.57 | 3.891 | -2.31 | 109.0 |
| MN1 at NG | ss_cold | 3.3 | 7.961 | +0.00 | 9.560 | +0.00 | 3.983 | +0.00 | 114.0 |
| MN1 at NG | ss_cold | 3.6 | 8.270 | +3.89 | 9.975 | +4.34 | 4.068 | +2.11 | 118.7 |
| MN1 at NG | tt | 3.0 | 11.059 | -3.48 | 9.551 | -4.17 | 3.934 | -2.04 | 155.5 |
| MN1 at NG | tt | 3.3 | 11.458 | +0.00 | 9.967 | +0.00 | 4.016 | +0.00 | 161.6 |
| MN1 at NG | tt | 3.6 | 11.839 | +3.33 | 10.362 | +3.96 | 4.091 | +1.86 | 167.5 |
| MN3 at NG | ss_cold | 3.0 | 7.618 | -3.91 | 9.102 | -4.45 | 3.888 | -2.26 | 108.8 |
| MN3 at NG | ss_cold | 3.3 | 7.928 | +0.00 | 9.525 | +0.00 | 3.978 | +0.00 | 113.6 |
| MN3 at NG | ss_cold | 3.6 | 8.225 | +3.74 | 9.927 | +4.22 | 4.060 | +2.07 | 118.1 |
| MN3 at NG | tt | 3.0 | 11.021 | -3.36 | 9.522 | -4.07 | 3.930 | -2.00 | 155.0 |
| MN3 at NG | tt | 3.3 | 11.404 | +0.00 | 9.926 | +0.00 | 4.010 | +0.00 | 161.0 |
| MN3 at NG | tt | 3.6 | 11.770 | +3.21 | 10.309 | +3.86 | 4.083 | +1.82 | 166.6 |
| MP2 at MP1's VSD | ss_cold | 3.0 | 7.124 | -2.36 | 8.570 | -3.09 | 3.792 | -1.73 | 102.1 |
| MP2 at MP1's VSD | ss_cold | 3.3 | 7.296 | +0.00 | 8.843 | +0.00 | 3.859 | +0.00 | 105.0 |
| MP2 at MP1's VSD | ss_cold | 3.6 | 7.459 | +2.23 | 9.098 | +2.89 | 3.919 | +1.57 | 107.7 |
| MP2 at MP1's VSD | tt | 3.0 | 10.206 | -2.02 | 8.892 | -2.91 | 3.828 | -1.58 | 144.1 |
| MP2 at MP1's VSD | tt | 3.3 | 10.416 | +0.00 | 9.159 | +0.00 | 3.889 | +0.00 | 147.7 |
| MP2 at MP1's VSD | tt | 3.6 | 10.615 | +1.91 | 9.408 | +2.72 | 3.945 | +1.43 | 151.0 |
| preamplifier tail | ss_cold | 3.0 | 7.576 | -2.58 | 9.057 | -3.27 | 3.907 | -2.39 | 110.0 |
| preamplifier tail | ss_cold | 3.3 | 7.777 | +0.00 | 9.363 | +0.00 | 4.002 | +0.00 | 115.1 |
| preamplifier tail | ss_cold | 3.6 | 7.969 | +2.46 | 9.651 | +3.08 | 4.090 | +2.18 | 120.0 |
| preamplifier tail | tt | 3.0 | 10.771 | -2.17 | 9.330 | -3.03 | 3.951 | -2.09 | 156.9 |
| preamplifier tail | tt | 3.3 | 11.011 | +0.00 | 9.622 | +0.00 | 4.035 | +0.00 | 163.2 |
| preamplifier tail | tt | 3.6 | 11.239 | +2.08 | 9.897 | +2.86 | 4.111 | +1.90 | 169.2 |
| second-stage tails | ss_cold | 3.0 | 7.716 | -4.24 | 9.207 | -4.74 | 3.917 | -1.68 | 111.2 |
| second-stage tails | ss_cold | 3.3 | 8.058 | +0.00 | 9.665 | +0.00 | 3.984 | +0.00 | 114.6 |
| second-stage tails | ss_cold | 3.6 | 8.387 | +4.08 | 10.100 | +4.51 | 4.046 | +1.55 | 117.9 |
| second-stage tails | tt | 3.0 | 11.180 | -3.63 | 9.643 | -4.30 | 3.939 | -1.50 | 157.0 |
| second-stage tails | tt | 3.3 | 11.601 | +0.00 | 10.076 | +0.00 | 3.999 | +0.00 | 161.0 |
| second-stage tails | tt | 3.6 | 12.005 | +3.48 | 10.489 | +4.10 | 4.054 | +1.39 | 164.8 |
| all | ss_cold | 3.0 | 6.819 | -0.00 | 8.238 | -1.00 | 3.765 | -0.73 | 100.4 |
| all | ss_cold | 3.3 | 6.819 | +0.00 | 8.321 | +0.00 | 3.793 | +0.00 | 100.8 |
| all | ss_cold | 3.6 | 6.819 | +0.00 | 8.394 | +0.88 | 3.818 | +0.65 | 101.2 |
| all | tt | 3.0 | 9.556 | -0.00 | 8.383 | -1.12 | 3.777 | -0.76 | 139.4 |
| all | tt | 3.3 | 9.556 | +0.00 | 8.478 | +0.00 | 3.806 | +0.00 | 139.9 |
| all | tt | 3.6 | 9.556 | +0.00 | 8.563 | +1.00 | 3.831 | +0.68 | 140.3 |

From 3.0 to 3.6 V the bias current rises 7.1 % at tt and 8.3 % at ss_cold, and MP2 and the preamplifier's tail carry most of it: holding MP2 takes away 3.2 and 3.7 points, holding the tail 2.9 and 3.3, MN3 0.5 and 0.7, and MN1 0.3 and 0.4. The preamplifier gain (8.4 % and 9.2 %) loses about the same points with each hold because it follows the tail current, while the second stage's gain (4.0 % and 4.5 %) moves with its own tails (1.1 and 1.3 points) and with the reference through MP2 (1.0 and 1.2 points). With all held the bias current is flat to 0.001 %, yet the preamplifier gain still rises 2.1 % at tt and 1.9 % at ss_cold, and the second stage's 1.4 %. Over the same 0.6 V a preamplifier finger's gm/Id rises 1.9 % at tt and 1.8 % at ss_cold while its source-bulk voltage rises 0.50 V and its source-drain voltage only 0.10 V (pair_gmid, pair_vsb and pair_vsd in the logs of the same run), which points at the body effect of the pair's n-well on VDD rather than at its output conductance. Holding MP2 also takes away the drain-induced gain g that the bias equation counts on (doc/sizing.md, section "Supply current by hand"), so at 3.3 V the bias falls by 10 % and the preamplifier gain to 9.16 at tt and 8.84 at ss_cold, under the 9 of the preamp_gain row.

The rows with none held agree with `signoff sim signoff/bridge_fe.toml ac --schematic` on eb655af. At tt and 3.3 V the tail current times one load, v(PRE_P) + v(PRE_N), is 921.98 mV against signoff's tail_mv of 921.98 mV, the preamplifier gain is 10.076 against 10.076, and the product of the two gains is 40.634 against chain_gain's 40.634. The other five points of tt and ss_cold agree to the digits that signoff prints.

## The mend

MN1, MN3, MP2 and the preamplifier's tail are cascoded, each cascode a device_row in its own ring with end dummies. The cascodes' gates come from two bias stacks of their own, so the supply reaches neither gate.

| Cascode | Fingers | Over | Gate | Holds the drain at |
|---|---|---|---|---|
| MC1 | 1 nfet | MN1 (N1) | VCN | NG |
| MC3 | 20 nfet | MN3 (N3) | VCN | NG |
| MC2 | 1 pfet | MP2 (P2) | VCP | MP1's source-drain voltage below S2 |
| MCT | 10 pfet | the preamplifier's tail (TM) | VCP | one MB3 diode below VDD |

| Stack | Devices | Current | Gate voltage |
|---|---|---|---|
| VCN | MBP (4 pfet fingers, gate on PG) feeds MB2 (1 nfet finger, diode) on MB1 (2 nfet fingers, diode) | one branch | VGS(MB1) + VGS(MB2) |
| VCP | MBN (4 nfet fingers, a mirror of MB1) draws through MB4 (1 pfet finger, diode) under MB3 (4 pfet fingers, diode from VDD) | two branches | VDD - VSG(MB3) - VSG(MB4) |

MB1 runs at MN2's current density and MB2 at that of MC1 and MC3, so the cascodes' own VGS cancels and N1 and N3 sit at NG. MB4 and MCT carry one density, so TM sits one MB3 diode below VDD, 0.15 to 0.23 V above PT. The tail therefore copies MPT at a somewhat smaller source-drain voltage, a fixed ratio that does not move with VDD. MC2 carries half MB4's density, which puts P2 26 to 39 mV under TM and MP2's source-drain voltage within 8 mV of MP1's. The stacks start with the reference: the start-up pulls PG down, MBP then feeds the VCN stack, and MBN, a mirror of MB1, draws the VCP stack. At 3.0 V and ss_cold MCT keeps 0.37 V across it, and N1 and N3 sit within 12 mV of NG at every corner (operating points of the schematic at commit bde65f5, from the ac decks of the run below with the node voltages printed).

The second stage's tails are left as they were. At 3.0 V and ss_cold VDD - T2A is 1.1 V against the 1.29 V that MPT's diode needs, so no cascode fits. The second stage rests on RDEG instead (gm*Rdeg/2 is about 0.6). Its gain still falls by about 1.3 % from 3.3 to 3.0 V on the extraction, the chain's fall less the preamplifier's in the budget below, from its tails and its pair's body effect.

Three sizes moved with the mend:

- The gain. Once MP2's drain-induced gain is gone (g from 1.14 to 1.21 down to 1.01) and the tails stop drawing their excess, the preamplifier gain fell to 8.28 at tt on the schematic with K = 4 and RB of 18 segments. RB went to 15 segments, which raised the bias by 20 %. K of 17/4 then gave 10.48 at tt on the extraction (signoff run on commit d6258c5), so K went back to 16/4: 10.10 at tt on the extraction. Once the rails were pinned along their length, K went to 17/4 again (Feed of the rails, below).
- The bandwidth. At ss_hot on the extraction it stood at 1.048 MHz with the second pair at 24 fingers a side. With 20 fingers a side it is 1.107 MHz (`signoff sim signoff/bridge_fe.toml ac --corner ss_hot` on copies of commit d6258c5 with K = 4 and 12, 10 and 8 fingers a row: 1.048, 1.107 and 1.170 MHz, with the chain gain there 41.4, 40.3 and 38.8). The second stage's gain is 3.90 at ff_hot and 4.03 at ss_hot.
- The area. With every new device in a tier of its own, bridge_fe took 110,110 um2 against the stretch row's 100,000. Pairing the small rows in tiers of two, one row of 20 for MC3, and a shorter start-up (RS from 80 to 36 segments in two rows, MS2 from 40 to 88 fingers in four rows so that it still holds X low) brought it to 95,752 um2. RS now draws about 7 uA more at ff_hot. The LEF pins later took 1 um off bridge_fe's height (95,601 um2).

## Figures after the mend

From the signoff run of commit bde65f5 (`signoff run signoff/bridge_fe.toml` in a fresh clone, 22:46 to 23:14 UTC on 2026-12-22, SIGNOFF PASS with every fault caught), at 3.3 V on the extraction:

| Corner | tail_mv (mV) | Preamplifier gain | Chain gain | Bandwidth (MHz) | Supply current (uA) |
|---|---|---|---|---|---|
| tt | 927.5 | 10.098 | 40.005 | 1.307 | 182.1 |
| ss_hot | 1206.6 | 9.993 | 40.307 | 1.107 | 197.0 |
| ff_cold | 740.2 | 9.990 | 38.738 | 1.554 | 175.8 |
| ff_hot | 1221.4 | 9.938 | 38.771 | 1.457 | 264.5 |
| ss_cold | 728.6 | 9.945 | 39.459 | 1.187 | 130.8 |

startup_removed is caught by the startup row (tail ratio 4.7e-5 at ff_cold, 18 of 22 values outside) and startup_left_on by supply_current (678 to 1081 uA) in the same run. The VCN and VCP stacks add no stable state of their own: both hang from PG, which the start-up pulls down.

## The budget

`make supply-budget` runs the ac bench at 3.0, 3.15, 3.3, 3.45 and 3.6 V at every corner, and check/supply.tcl (tests/supply.test) takes each corner's largest deviation from its 3.3 V value. The bias current is read as tail_mv, the preamplifier's tail current times one load, whose ratio at one corner is the current's. On the extraction, from the `make crossings` run of commit bde65f5 (doc/crossings.md), build/crossings/budget.md copied unchanged:

| Corner | Bias current at 3.3 V (mV) | Worst (%) | At VDD (V) | Limit (%) | Preamplifier gain at 3.3 V (V/V) | Worst (%) | At VDD (V) | Limit (%) | Chain gain at 3.3 V (V/V) | Worst (%) | At VDD (V) | Limit (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 927.46 | -0.179 | 3.0 | 1.5 | 10.098 | -1.289 | 3.0 | 2 | 40.005 | -2.640 | 3.0 | 3 |
| ss_hot | 1206.6 | -0.166 | 3.0 | 1.5 | 9.9934 | -1.527 | 3.0 | 2 | 40.307 | -2.875 | 3.0 | 3 |
| ff_cold | 740.17 | -0.213 | 3.0 | 1.5 | 9.9897 | -1.125 | 3.0 | 2 | 38.738 | -2.543 | 3.0 | 3 |
| ff_hot | 1221.4 | -0.196 | 3.0 | 1.5 | 9.9376 | -1.622 | 3.0 | 2 | 38.771 | -2.920 | 3.0 | 3 |
| ss_cold | 728.62 | -0.188 | 3.0 | 1.5 | 9.9453 | -1.131 | 3.0 | 2 | 39.459 | -2.595 | 3.0 | 3 |

Every line holds at every corner. The bias current moves by 0.21 % at most, against 7.1 % at tt before the mend. What remains of the gains' movement is the pair's body effect (the study above with every mirror held) and, in the second stage, its uncascoded tails: the preamplifier gain falls by 1.1 to 1.6 % at 3.0 V and the chain gain by 2.5 to 2.9 %, so the chain line keeps only 0.08 points of margin at ff_hot. A chain gain that followed the supply less would need the pairs' n-wells off VDD or room for the second stage's tails, neither of which this release has.

The same measure on the schematic (`signoff sim signoff/bridge_fe.toml ac --schematic --samples 0 --at vdd=3.0,3.15,3.3,3.45,3.6` on commit bde65f5, then `tclsh check/supply.tcl`) gives:

| Corner | Bias current at 3.3 V (mV) | Worst (%) | At VDD (V) | Limit (%) | Preamplifier gain at 3.3 V (V/V) | Worst (%) | At VDD (V) | Limit (%) | Chain gain at 3.3 V (V/V) | Worst (%) | At VDD (V) | Limit (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 900.53 | -0.109 | 3.0 | 1.5 | 9.8712 | -1.225 | 3.0 | 2 | 39.27 | -2.572 | 3.0 | 3 |
| ss_hot | 1177.8 | -0.110 | 3.0 | 1.5 | 9.8229 | -1.469 | 3.0 | 2 | 39.793 | -2.815 | 3.0 | 3 |
| ff_cold | 713.63 | -0.116 | 3.0 | 1.5 | 9.7069 | -1.049 | 3.0 | 2 | 37.776 | -2.454 | 3.0 | 3 |
| ff_hot | 1183.2 | -0.127 | 3.0 | 1.5 | 9.7155 | -1.538 | 3.0 | 2 | 38.118 | -2.831 | 3.0 | 3 |
| ss_cold | 708.78 | -0.114 | 3.0 | 1.5 | 9.735 | -1.072 | 3.0 | 2 | 38.735 | -2.527 | 3.0 | 3 |

## Feed of the rails

The LEF views pin VDD and VSS along the whole length of both rails of each net (README, Placing the block with its LEF). signoff's extraction takes each pin as one node, so each rail is then held at one potential along its length, where before the block was fed at the lower end of the left rails alone. The bias moved with the feed. At tt the preamplifier's tail current fell by 4.2 % (tail_mv from 927.46 to 888.85 mV) and the preamplifier gain from 10.098 to 9.747 (`signoff sim signoff/bridge_fe.toml ac --samples 0` on 2ae10da and on that tree with the pins, 2026-12-23). A small box at the foot of both rails gave 886.58 mV and the left rails pinned alone 915.6 mV, so it is the feed of the right-hand rails, not the length of the pins, that moves the bias.

The reference and its mirrors work in weak inversion. There a drop of 1 mV between a diode's source and its copy's changes the copy by about 2.6 % (1/(n*UT)), and since I*RB = n*UT*ln(K) is about 66 mV at tt, 1 mV between MP1's source and the top of RB moves the whole bias by 1.5 %. Which drop carries the 4 % was not found. A layout that takes each diode and its copies, and MP1 and RB, from one point of their rail would make the bias independent of the feed; it is not built.

With the rails pinned, K went from 16/4 to 17/4. The ac bench on the extraction of commit af634e4 (`signoff sim signoff/bridge_fe.toml ac op --samples 0`) gives the preamplifier gain 10.121 at tt and 9.931 to 10.121 over the corners, the chain gain 40.13 at tt, and 264.3 uA of supply current at ff_hot. `make supply-budget` in a fresh clone of af634e4 (00:53 to 00:56 UTC on 2026-12-23), build/crossings/budget.md copied unchanged:

| Corner | Bias current at 3.3 V (mV) | Worst (%) | At VDD (V) | Limit (%) | Preamplifier gain at 3.3 V (V/V) | Worst (%) | At VDD (V) | Limit (%) | Chain gain at 3.3 V (V/V) | Worst (%) | At VDD (V) | Limit (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 927.62 | -0.086 | 3.0 | 1.5 | 10.121 | -1.207 | 3.0 | 2 | 40.13 | -2.537 | 3.0 | 3 |
| ss_hot | 1215.8 | +0.090 | 3.6 | 1.5 | 10.076 | -1.482 | 3.0 | 2 | 40.748 | -2.805 | 3.0 | 3 |
| ff_cold | 733.35 | -0.087 | 3.0 | 1.5 | 9.9341 | -1.021 | 3.0 | 2 | 38.448 | -2.406 | 3.0 | 3 |
| ff_hot | 1216.9 | -0.107 | 3.0 | 1.5 | 9.9311 | -1.548 | 3.0 | 2 | 38.736 | -2.822 | 3.0 | 3 |
| ss_cold | 731.19 | -0.092 | 3.0 | 1.5 | 9.9962 | -1.050 | 3.0 | 2 | 39.736 | -2.484 | 3.0 | 3 |

Every line holds. The signoff run of af634e4 in a fresh clone (00:53 to 01:19 UTC on 2026-12-23) ends SIGNOFF PASS, with every binding row met (preamp_gain 9.93 to 10.12, bandwidth 1.107 MHz at ss_hot, supply current 264.3 uA at ff_hot, imbalance_offset 10.43 % at ff_cold) and every fault caught (startup_removed by a tail ratio of 4.6e-5 at ff_cold, startup_left_on by 682 to 1089 uA). The crossings of doc/crossings.md were run on bde65f5, with the single feed and K = 4, and were not run again.
