# Start-up of the reference

The constant-gm reference of fe_amp (doc/sizing.md) has a second state with the supply up besides its operating point: PG at VDD, NG at VSS and no current in either branch. MS1 pulls PG down while RS holds its gate X high, and MS2 pulls X down once NG rises, which turns MS1 off. The planted fault startup_removed leaves MS1, MS2 and RS out of the schematic and the layout. signoff's startup bench sees the tail stay off at ff_cold and ss_cold on the schematic, and start at all five corners on bridge_fe's RC extraction (doc/bridge_fe.md).

## Mechanism

No extracted element gives the reference a way out of the off state that the schematic lacks, because the bench's ramps never leave either netlist in the off state. The ramps start the schematic without its start-up too, at every corner. At the cold corners the schematic takes 1.5 to 3.5 ms, and the bench reads the tail at 1.2 ms, while it is still rising. The extraction's wiring capacitance (its Cw elements) brings the start forward to between 0.009 and 0.93 ms, inside that window. The off state itself, set through the operating point and then released at full supply, starts by itself in 10 to 17 ms on every netlist at the cold corners. What moves it there is the conductance that ngspice puts across every MOSFET junction (gmin, 1e-12 S by default).

### Runs

The study is on a copy of commit c6a8a98 with the fault applied, in build/fault of the clone:

    mkdir -p build/fault && git archive c6a8a98 | tar -x -C build/fault
    cd build/fault && patch -p1 < tests/faults/startup_removed.patch
    make layouts netlists benches
    signoff extract signoff/bridge_fe.toml fe_amp bridge_fe
    signoff sim signoff/bridge_fe.toml startup --corner CORNER --schematic
    mkdir -p runsp && cp build/signoff/bridge_fe.sim.startup/spec/startup/CORNER/run.sp runsp/CORNER.run.sp
    tclsh ../../doc/startup/mechanism.tcl write . runsp/CORNER.run.sp mech/CORNER
    cd mech/CORNER && ls *.sp | sed 's/\.sp$//' | OMP_NUM_THREADS=1 xargs -P 2 -I{} sh -c 'ngspice -b {}.sp > {}.log 2>&1'
    cd .. && tclsh ../../../doc/startup/mechanism.tcl table ff_cold ss_cold tt ss_hot ff_hot > ../../../doc/startup/mechanism.md

`doc/startup/mechanism.tcl` (commit 8202356) takes the model header, the ramps and the sensors from signoff's run.sp of each corner, so the decks see what the bench sees, and copies the kit's ngspice init into each folder, as signoff's runs have it. It writes eight netlists of bridge_fe.

| Netlist | Contents |
|---|---|
| sch | the schematic, build/spice/bridge_fe.spice |
| sch_junctions | sch, every finger given the extraction's ad, as, pd and ps (pfet 2.9 um2 and 20.58 um, nfet 1.45 um2 and 10.58 um, a dummy one diffusion only) |
| sch_cw | sch with the extraction's Cw between fe_amp's nets, summed for each pair of nets: 2631 of its 2815 fF, and all but 0.25 fF of what PG, NG, S2 and PT carry |
| ext | the extraction, build/extracted/bridge_fe.spice |
| ext_nojunctions | ext without ad, as, pd and ps |
| ext_nocw | ext without its 785 Cw |
| ext_bare | ext without both |
| ext_norw | ext with its 12,989 wiring resistors shorted, the pieces of each net joined |

Each netlist gets five decks, each with ngspice's default gmin of 1e-12 S and with 1e-15 S.

| Deck | Stimulus | Reading |
|---|---|---|
| ramp | signoff's startup deck: VDD from 0 V in 1 us and in 1 ms with uic, trapezoidal, read at 1.2 ms | tail over its operating point |
| ramp_long | the same ramps for 1.2 s, gear, steps up to 1 ms | time at which the tail reaches half its operating point |
| offop | the bench's operating point with a .nodeset of the off state (PG, S2 and PT at VDD, NG at 0) on one instance | tail over its operating point |
| hold | the off state as .ic without uic, so that the operating point holds it, then released at full supply for 1.2 s (1000 s with steps up to 0.1 s at 1e-15 S) | tail at 1.2 ms, start time |
| clamp | operating point with PG held at VDD and NG at VSS by sources | currents into NG and out of PG |

### Results at ff_cold

From doc/startup/mechanism.md, which holds every corner, gmin and single capacitor. Tails are over the operating point, times in ms.

| Netlist | Fast ramp, 1.2 ms | Slow ramp, 1.2 ms | Fast ramp starts | Slow ramp starts | Op from off | Off released starts | Same at 1e-15 S |
|---|---|---|---|---|---|---|---|
| sch | 1.9e-04 | 2.1e-04 | 1.49 | 1.97 | 1.00 | 10.1 | 1630 |
| sch_junctions | 1.00 | 8.0e-04 | 0.385 | 1.23 | 1.00 | 11.0 | 4733 |
| sch_cw | 1.00 | 1.00 | 0.020 | 0.902 | 1.00 | 13.1 | 2130 |
| ext | 1.00 | 1.00 | 0.009 | 0.825 | 1.00 | 14.1 | 6255 |
| ext_nojunctions | 1.00 | 1.00 | 0.019 | 0.854 | 1.00 | 14.2 | 2258 |
| ext_nocw | 1.00 | 7.9e-04 | 0.337 | 1.19 | 1.00 | 11.0 | 4717 |
| ext_bare | 1.8e-04 | 2.1e-04 | 1.24 | 2.08 | 1.00 | 10.6 | 1609 |
| ext_norw | 1.00 | 1.00 | 0.009 | 0.832 | 1.00 | 14.5 | 6297 |

The pair that shows the element is sch against sch_cw, and ext against ext_bare. The wiring capacitance alone, added to the schematic, starts both ramps before the reading (1.00 and 1.00, from 1.9e-04 and 2.1e-04). Taken out of the extraction together with the junction areas, both ramps read off again (1.8e-04 and 2.1e-04). Taken out alone (ext_nocw), the slow ramp reads off (7.9e-04) but the fast one still starts, through the junction capacitance that the areas add. The areas alone on the schematic start the fast ramp in 0.385 ms and miss the slow one by 0.03 ms. At ss_cold taking the Cw out alone is enough (ext_nocw reads 4.3e-04 and 4.2e-04). Shorting the wiring resistors changes nothing.

### What the runs show

The bench never starts from the off state. With uic every node begins at 0 V, so PG begins below its operating point, not at VDD. The ramp leaves the loop partly on, and it goes on to start. At 1.2 ms after the fast ramp on sch, PG is at 2.64 V and NG at 0.45 V, against 2.27 V and 0.84 V at the operating point and 3.3 V and 0 V in the off state, and the tail, which MN3 copies from NG, is still at 2e-4 of its value. The schematic starts after both ramps at every corner and with either gmin, at ff_cold by 3.6 ms and at ss_cold by 25 ms at 1e-15 S.

Wiring capacitance makes that start sooner. The Cw from PG to VSS holds PG back while VDD rises, and the Cw from NG to PG, S2 and PT lift NG with nets that follow the supply. Alone on the schematic, PG to VSS (31.9 fF) or NG to PG (27.8 fF) starts both ramps before 1.2 ms at ff_cold, and NG to S2 (37.7 fF) or NG to PT (20.9 fF) the fast one. At ss_cold no single capacitor does, but all of them together do (sch_cw).

The off state at full supply leaves through gmin. The clamp deck on sch at ff_cold takes 53 pA into NG and 6.6 pA out of PG at 1e-12 S. That is 16 times 3.3 V times gmin, across the drain junctions of MP2's 16 fingers (NG against their well on S2), and 2 times 3.3 V times gmin across MN1's two drains (PG against VSS). NG first rises at about 53 V/s (0.063 V at 1.2 ms in the hold deck), so it carries about 1 pF. With gmin at 1e-15 S the same state starts in 1.6 s on sch and 6.3 s on ext at ff_cold, and in 2.0 s and 8.2 s at ss_cold. With the extraction's areas the current into NG at 1e-15 S is 0.053 pA, still 16 times 3.3 V times gmin, so at the cold corners the kit's junction model adds nothing that shows beside gmin. Without areas it gives each finger about 10 fA more (0.213 pA in all).

The operating point from the off state is no test of it. Every operating point of these decks that no source clamps, with the nodeset or without, needed ngspice's dynamic gmin stepping (the logs say so), and all 80 of the offop runs end on the operating point, sch at ff_cold among them. The statement that at ff_cold an operating point from the off state ends on holds for the schematic as well.

The reading at 1.2 ms tells a slow start from an off state only where the start is faster than that. The schematic's starts at the cold corners take 1.5 to 3.5 ms after the ramps, and 10 to 12 ms from the released off state, so both are slow starts that the reading cut short.

### At the other corners

At tt, ss_hot and ff_hot every netlist starts after both ramps inside 1 ms, as in signoff's bench. The released off state starts in 6 to 9 ms at tt (220 to 403 ms at 1e-15 S) and in 0.3 to 1.8 ms at the hot corners with either gmin. Hot, the junctions themselves leak: with the extraction's areas 102 pA flow into NG at ss_hot and 139 pA at ff_hot, against 62 and 99 pA without them.

### Limits

- The start times come from gear integration with steps up to 1 ms. The ramp_long deck of sch at ff_cold with steps up to 20 us (its tran line edited by hand) gave 1.56 and 2.16 ms, against 1.49 and 1.97 ms. An earlier run of the 1000 s holds with steps up to 1 s put ext_bare at 955 ms. With steps up to 0.1 s sch and ext_bare, which should agree, are within 2 % (1630 and 1609 ms).
- The trapezoidal readings at 1.2 ms and the gear start times disagree where the start falls near 1.2 ms (sch_junctions and ext_nocw, slow ramp).
- sch_junctions gives every finger the most common area of its model. sch_cw leaves out the Cw to the joins of resistor strings and to the bridge's own nets.
- Whether the die stays off with its real leakage, which the kit's model puts well under gmin's 3.3 fA a finger at the cold corners, is a question of the loop gain at currents below a picoampere, and these runs do not answer it.
