# Amplifier layout

fe_amp is laid out whole from the library's primitives and the routing procs of `lib/route.tcl`, by `layout/fe_amp.tcl`, which reads the sizes from `design/bridge_fe.tcl` through the same primitive list as the netlist writer (`front_end::primitives`). Every device sits in a primitive with its own closed ring. The schematic is one instance of each primitive's subcircuit, so LVS compares the same primitives on both sides.

| Primitive | Proc | Parts |
|---|---|---|
| fe_tail_mirror | mirror_interdigitated | MPT and the tails of both stages (2, 2, 12 and 12 fingers) |
| fe_pre_pair | diffpair_abba | preamplifier pair, 40 fingers a side in two rows |
| fe_pre_loads | res_ratio | RL1, 10 segments a side, one chain an arm, arms ending on VSS |
| fe_second_pair | diffpair_abba | second pair, 20 fingers a side in two rows, split sources |
| fe_second_loads | res_ratio | RL2, one segment a side, built as two chains of two in parallel |
| fe_rdeg | res_string | RDEG, 5 segments in parallel |
| fe_nmos_mirror | mirror_interdigitated | MN2, MN1 and MN3 (2, 2 and 40 fingers) in two rows |
| fe_mct | device_row | MCT, the preamplifier tail's cascode, 10 fingers |
| fe_mc1, fe_mc3 | device_row | MC1 and MC3, the cascodes of MN1 and MN3 (1 and 20 fingers) |
| fe_mbp, fe_mb2 | device_row | MBP (gate on PG) and MB2 (diode), the top of the VCN stack |
| fe_bias_mirror | mirror_interdigitated | MB1 (diode at MN2's density, 2 fingers) and MBN (4 fingers), the foot of the VCN stack and the sink of the VCP stack |
| fe_mp1, fe_mp2 | device_row | MP1 (diode) and MP2 (17 fingers in one row) in its own n-well on S2 |
| fe_mc2 | device_row | MC2, MP2's cascode, one finger |
| fe_mb3, fe_mb4 | device_row | MB3 and MB4, the pfet diodes of the VCP stack |
| fe_ms1, fe_ms2 | device_row | the start-up's pull-down and sense (MS2 88 fingers in four rows) |
| fe_rb, fe_rs | res_string | RB (15 in series, one row) and RS (36 in series, two rows) |

The primitives are stacked in tiers on one vertical axis, from the supply end down: the tail mirror and MCT, the preamplifier pair and its loads, the second pair, its loads and RDEG, then the reference with its cascodes and their bias stacks, and the start-up. NB, B3 and X have spines on one side only, so every primitive that reaches them sits on that side of a tier of two. Each port is tapped on metal3 and taken to a metal4 spine beside the stack. INP, PRE_N, T2A and OUTP have spines on the left, INN, PRE_P, T2B and OUTN the mirror images on the right, and every other net has one on each side. Nets whose spines do not overlap in height share a track. VDD and VSS are the outermost rails and run the whole height. INP and INN reach the top edge, towards the bridge, and OUTP and OUTN the bottom edge. PRE_P and PRE_N are labelled in the top cell, because the ac bench probes them, and PG and NG, because the startup bench sets them for its start from the off state.

The pair's straps are mirror images about the row's middle line, as its gate pads are: drain_a, body, source, body, drain_b from the bottom with a common source, and drain_a, source_a, body, source_b, drain_b with split sources. Each gate strap thus has the other side's drain beside it, and each spine of a mirror pair (INP and INN, PRE_N and PRE_P, T2A and T2B, OUTP and OUTN) spans the heights of both, so the two inputs carry the same metal (doc/bridge_fe.md, Arms and inputs in balance). Where a tap reaches its spine, the via's metal3 landing is no taller than the tap, so a tap from the next track of a resistor array passes it at the metal3 spacing.

A resistor array's ports are short pieces on its tracks, so its taps leave the array straight down or up into lanes of their own. A tap that passed along the array would come within the metal3 spacing of another net's via, and `tap_crossings` refuses any such plan before anything is drawn. Two lower-level changes came out of the floorplan: a ratio array's arm may now end on the body net (a load to ground, tied to the ring), and the B arm's chain runs from the other end of the row, so the two arms' ports sit near mirror positions.

![fe_amp as KLayout draws the GDS that Magic writes (make pictures)](fe_amp.png)

## Sign-off on the extraction

signoff/bridge_fe.toml gives fe_amp its layout with parasitics = "rc". The figures below are from the fresh-clone `.ci/run` of commit 1e8d69d (signoff run signoff/bridge_fe.toml). The schematic column is from `signoff run --only spec` on a copy of the same tree with fe_amp's layout taken out of the configuration, with the same benches.

| Row | Limit | Schematic, worst | Extracted, worst |
|---|---|---|---|
| preamp_gain | 9 to 11 V/V | 9.66 at ss_cold (9.66 to 10.30) | 9.55 at ss_cold (9.55 to 10.17) |
| noise | at most 30 nV/rtHz | 14.34 at ss_hot | 14.48 at ss_hot |
| offset | within 5 mV, 3 sigma of 40 | 2.33 mV at tt | 2.54 mV at tt |
| bandwidth | at least 1 MHz | 1.27 at ss_hot | 1.05 at ss_hot |
| imbalance_offset | at most 20 % | 11.07 at ss_cold | 16.68 at ss_cold |
| phase_flip_pad (stretch) | 170 to 190 deg | 359.57 at ss_hot (missed) | 359.36 at ff_cold (missed) |

Every binding row that runs on fe_amp is met on the extraction at the five corners. Two margins are thinner than the plan's budgets:

- The bandwidth falls from 1.27 to 1.05 MHz at ss_hot, under the plan's 1.2 MHz for the two poles together. The extraction carries each finger's own drain and source junctions (ad and as of 2.9 um2 a finger, since the leaf fingers share no diffusion), which the schematic left out. They load PRE_P and PRE_N most.
- imbalance_offset rises from 11 to 17 % at ss_cold, over the plan's 15 % for the imbalance error in all, though under the row's 20 %.

The preamplifier gain stays within 5 % of 10 (9.55 at ss_cold is 4.5 % low).

| Figure | Value |
|---|---|
| fe_amp.area_um2 | 64,106 um2 |
| fe_amp.wiring_fF | 2,758 fF |

The area is set by the resistors. RS alone (80 segments, 163 um tall) takes a third of the height, and the resistor arrays and strings together hold 149 segments with their dummies, about 14,300 um2. The start-up's RS cannot shrink alone, because MS2 must hold X low against VDD/RS.

## Planted faults

gain_resistor_halved (RL1 10 to 5 segments in the design file, built as two chains of ten in parallel) and tail_mirror_quarter (the tail mirror's reference 2 to 8 fingers) patch the design file, and startup_removed takes MS1, MS2 and RS out of the primitive list that both the netlist writer and layout/fe_amp.tcl read. All three build with `make layouts netlists benches`, and fe_amp passes LVS on each fault's build (run on copies of the tree), so signoff's faults check sees them through the rows: preamp_gain and noise on fe_amp's extraction, and, in that run, startup on bridge_fe's schematic. Once bridge_fe was laid out, startup_removed was no longer caught (doc/bridge_fe.md).

rb_end_dummy_removed deletes the left end dummy of RB's first row from the built fe_rb before fe_amp places it, in the layout only. `make check-layout CELLS=fe_amp` then prints `FAIL rows fe_amp: resistor row at y -357.25 ends in a live device at x 19.5` (the fault's entry looks for the words up to the row's place), and passes without the patch (run by hand at ee8a52b, the fault on a copy of the tree). The layout checker as it was before the rows rule judged lone rows passed the same build.

## CI time

The same `.ci/run` on a fresh clone took 21 min 25 s of wall time on 8 cores while two other sign-off runs shared the machine, and 56 min 39 s of user CPU time. User CPU over 2 is 28.3 min, against the budget of 40 minutes on 2 cores. A machine of 2 cores has not been timed.
