# Start-up of the constant-gm reference

The reference of fe_amp is a loop of two mirrors. MP1 (4 fingers, diode on PG) and MP2 (16 fingers, K = 4, with RB in its source) share a gate, and the nfet mirror MN2 and MN1 (2 fingers each) returns MP2's current into PG. The loop has its operating point where I*RB = n*UT*ln(K*g) (doc/sizing.md), and in the ideal view a second state with no current at all. The start-up pulls PG down through MS1 while RS holds MS1's gate X high, and MS2 (40 fingers, gate on NG) pulls X low once the reference runs.

The planted fault startup_removed leaves MS1, MS2 and RS out of the schematic and the layout. signoff's startup bench, as it was, saw the tail stay off at ff_cold and ss_cold on the schematic and start at all five corners on bridge_fe's RC extraction (doc/bridge_fe.md). The sections below find why, measure the off state, and widen the bench.

The off state can only hold the reference if a small current in the loop dies away, that is if the loop gain T at a small current is under one. We measured T from 1 pA to 2 uA at the five corners, on the schematic and on the RC extraction.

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
    tclsh ../../study/startup/mechanism.tcl write . runsp/CORNER.run.sp mech/CORNER
    cd mech/CORNER && ls *.sp | sed 's/\.sp$//' | OMP_NUM_THREADS=1 xargs -P 2 -I{} sh -c 'ngspice -b {}.sp > {}.log 2>&1'
    cd .. && tclsh ../../../study/startup/mechanism.tcl table ff_cold ss_cold tt ss_hot ff_hot > ../../../doc/startup/mechanism.md

`study/startup/mechanism.tcl` (doc/startup/mechanism.tcl at commit 8202356) takes the model header, the ramps and the sensors from signoff's run.sp of each corner, so the decks see what the bench sees, and copies the kit's ngspice init into each folder, as signoff's runs have it. It writes eight netlists of bridge_fe.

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

## The off state, measured

### Breaking the loop

The loop is broken at MN1. `bench/loop.tcl` flattens the netlist (the schematic's subcircuits are expanded, an inner net n of instance x1 becoming x1_n as in the extraction) and finds MN1 by its nets: the nfet fingers with the gate on NG and a diffusion on PG. MS1 also drains into PG but has its gate on X, and the dummies have every terminal on VSS, so neither is taken. The count must equal MN1's two fingers in design/bridge_fe.tcl, or the bench stops. In the extraction one finger has its drain on PG and the other its source, and the PG terminal of each is moved to a new node RET. The PG wiring and its resistors stay on PG.

The deck then holds RET at PG's voltage with a unity-gain VCVS and reads the current into RET through a 0 V source. A current source draws the test current I out of PG in MN1's place, so MP1 carries I and MP2, MN2 and MN1 see their own operating conditions. T is the current returned into RET over I. Because MN1's whole drain terminal is moved, its junction leakage counts as returned current, as it would pull PG down in the closed loop.

| Item | Value |
|---|---|
| Test current | 1 pA to 2 uA, 10 points a decade (64 points), one DC sweep |
| Models | the kit's corner files, as design/corners.tcl writes them (the same lines as signoff's run decks), `.options klu`, one thread |
| Inputs | INP and INN at 0 V, 10 pF on each output |
| Start-up removed | fault tests/faults/startup_removed.patch on a copy of the sources, `make layouts netlists` and `signoff extract` in the copy |
| Start-up intact | build/spice/fe_amp.spice and `signoff extract signoff/bridge_fe.toml fe_amp` |

`check/loop_gain.tcl` reads each sweep and reports T at each current, the least current, T there and at 10 nA, where T crosses one (interpolated in log current) and whether the off state is stable, which it is when T at the least current is under one.

ngspice puts gmin (1e-12 S by default, as in every signoff bench) across every junction. In the block without its start-up that alone returns about 50 pA into RET when I is 1 pA, so below 100 pA the sweep follows 50 pA/I. We therefore swept the block without its start-up once more with `.options gmin=1e-15`.

### Loop gain without the start-up

![T against the current drawn from PG, fe_amp without its start-up, at five corners (make startup-report at a0ab84b)](startup_loop.png)

| Corner | View | T at 1 pA | T at 1 pA, gmin 1e-15 S | T at 10 nA | T crosses one (uA) | Off state |
|---|---|---|---|---|---|---|
| tt | schematic | 58.1 | 6.14 | 4.46 | 0.553, falling | not stable |
| tt | extraction | 58.0 | 6.21 | 4.46 | 0.557, falling | not stable |
| ss_hot | schematic | 107 | 60.2 | 4.50 | 0.604, falling | not stable |
| ss_hot | extraction | 164 | 128 | 4.51 | 0.607, falling | not stable |
| ff_cold | schematic | 53.8 | 5.95 | 4.52 | 0.531, falling | not stable |
| ff_cold | extraction | 53.6 | 6.02 | 4.52 | 0.536, falling | not stable |
| ff_hot | schematic | 208 | 165 | 4.96 | 0.824, falling | not stable |
| ff_hot | extraction | 271 | 233 | 4.96 | 0.831, falling | not stable |
| ss_cold | schematic | 52.7 | 5.37 | 4.07 | 0.386, falling | not stable |
| ss_cold | extraction | 52.5 | 5.42 | 4.08 | 0.388, falling | not stable |

T is above one at every current below the operating point, at every corner, on the schematic and on the extraction, with either gmin. The only crossing of one is where T falls through it, at the operating point. On the schematic the crossing currents agree within 0.3 % with the reference branch of the closed loop in doc/sizing.md (0.552, 0.603, 0.530, 0.823 and 0.385 uA), and on the extraction they lie 0.7 to 1.1 % above them. The block without its start-up therefore has no stable off state at any of our corners.

From 100 pA to 10 nA T lies between 4.1 and 7.2 at every corner, near the weak-inversion limit K*g of the hand model below, and it falls above 10 nA as I*RB grows against n*UT. With gmin at 1e-15 S, T stays between 4.1 and 6.2 from 1 pA to 10 nA at tt and at the cold corners. At ss_hot and ff_hot T at 1 pA is still 60 to 233, from the kit's own leakage at 125 C, and higher on the extraction than on the schematic. The extracted devices carry drain and source areas that the schematic's do not, and we did not split that leakage by device. Above 1 nA the schematic and the extraction agree within 0.7 %.

The intact block (start-up in place) has T of 1.8e5 to 2.5e5 at 1 pA, because MS1 draws current from PG whatever the test current, and the loop returns about 0.2 uA when 1 pA is drawn. On the schematic its crossing currents equal those without the start-up, and on the extraction they lie 1.8 to 2.8 % below them, which we did not look into. Its sweeps are in build/loop after the run and are not plotted.

### Hand value

In weak inversion MP2 carries I2 = K*g*I*exp(-I2*RB/(n*UT)), and with the nfet mirror taken as 1:1, T = I2/I. `design/loop_hand.tcl` solves this for I2 by bisection. n comes from one pfet finger at 10 nA with its bulk at its source, and g from two fingers at one gate voltage, one as a diode at I/4 and one with its drain at NG's level from the same sweep, both with the decks of design/sizing.tcl. RB is 18 segments at the corner's resistor model.

| Corner | Current (nA) | NG (V) | n | g | RB (kOhm) | T, hand | T, ngspice | ngspice over hand |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | 0.637 | 1.833 | 1.238 | 143.0 | 4.345 | 4.460 | 1.027 |
| tt | 100 | 0.730 | 1.833 | 1.204 | 143.0 | 2.361 | 2.426 | 1.027 |
| ss_hot | 10 | 0.483 | 1.827 | 1.231 | 171.2 | 4.369 | 4.503 | 1.031 |
| ss_hot | 100 | 0.609 | 1.827 | 1.192 | 171.2 | 2.445 | 2.514 | 1.028 |
| ff_cold | 10 | 0.734 | 1.848 | 1.270 | 119.6 | 4.407 | 4.517 | 1.025 |
| ff_cold | 100 | 0.805 | 1.848 | 1.235 | 119.6 | 2.331 | 2.397 | 1.028 |
| ff_hot | 10 | 0.435 | 1.854 | 1.326 | 130.3 | 4.806 | 4.959 | 1.032 |
| ff_hot | 100 | 0.564 | 1.854 | 1.271 | 130.3 | 2.841 | 2.908 | 1.024 |
| ss_cold | 10 | 0.783 | 1.849 | 1.179 | 157.1 | 3.984 | 4.074 | 1.023 |
| ss_cold | 100 | 0.853 | 1.849 | 1.155 | 157.1 | 1.990 | 2.044 | 1.027 |

ngspice's T is 2.3 to 3.2 % above the hand value at both currents and every corner. The hand value leaves out the nfet mirror's departure from 1:1, which we did not measure apart. tests/loop.test applies the fault patch to a copy, sweeps its schematic at tt and holds T at 10 nA within 25 % of the hand value, which fails a factor of 2 either way.

### Runs

| Figure | Command | Commit |
|---|---|---|
| plot, loop gain table | `make startup-report` (build/loop/summary.md) | a0ab84b |
| hand value table | the same run (build/loop/hand.md) | a0ab84b |

The whole target took 2 min 38 s of wall time with the project's layouts and netlists already built, the two extractions about 22 s each. One sweep of 64 points took 1.5 to 3.7 s on a schematic, 2.7 to 5.6 s on the extraction without the start-up and 5.9 to 11.1 s on the extraction of the intact block, whose netlist is about 60 % longer.

### Not measured

- The loop is measured at DC only. How fast the current grows from the leakage floor is in the Mechanism section, from transient runs.
- Currents under 1 pA, supplies other than 3.3 V and mismatch (no Monte Carlo) were not swept.
- The intact block with MS1 held off, rather than the start-up removed, was not run.
- The leakage at the hot corners was not split by device.

## The start-up bench

signoff's startup bench holds the preamplifier's tail, v(PRE_P) + v(PRE_N), after the supply comes up, against its operating point (bench/write.tcl, bench/startup_post.tcl). It was widened in three attempts, each run on the extraction with the start-up removed (fault startup_removed, built with `make layouts netlists benches` on a copy) and on the intact block.

| Attempt | Bench | Run |
|---|---|---|
| 1 | ramps of 1 us and 1 ms with uic, the tail read at 1.2 ms | the fault's run in make signoff of the fresh-clone .ci/run on commit b78f283 |
| 2 | ramps of 1 us, 10 us, 100 us, 1 ms and 10 ms with uic, each instance on its own supply, read at 12 ms; and an operating point of one instance from the off state by .nodeset of PG at VDD and NG at 0 V | the fault's run in make signoff on commit 11767c0 |
| 3 | the same ramps without uic, each tail read 2 ms after its supply is up; and one instance at full supply held in the off state by .ic of PG at VDD and NG at 0 V, let go at 0 s and read at 2 ms | the fault's run in make signoff on commit 891bc89 |

Tail over its operating point, with the start-up removed:

| Corner | Attempt 1: 1 us, 1 ms | Attempt 2: every ramp | Attempt 2: from the off state | Attempt 3: every ramp | Attempt 3: from the off state |
|---|---|---|---|---|---|
| tt | 1.00, 1.00 | 1.00 | 1.00 | 1.00 | 5.5e-5 |
| ss_hot | 1.00, 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| ff_cold | 1.00, 1.00 | 1.00 | 1.00 | 1.00 | 5.0e-5 |
| ff_hot | 1.00, 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| ss_cold | 1.00, 1.00 | 1.00 | 1.00 | 1.00 | 6.6e-5 |

Every ramp starts the reference without its start-up, at every corner, in all three attempts: a ramp from 0 V begins with PG below its operating point, not in the off state (Mechanism). Attempt 2's operating point from the off state tests nothing, because ngspice reaches it by gmin stepping, which ends on the operating point whatever the .nodeset. Held in the off state at full supply and let go, the reference without its start-up is still off 2 ms later at tt, ff_cold and ss_cold, and starts at the hot corners, where the junctions leak 60 to 140 pA into NG. The intact block reads 1.00 after every ramp and from the off state at all five corners in the same run, because MS1 pulls PG down as soon as the supply is up.

The loop gain above one says the off state is not a state the reference can hold. It leaves it on leakage alone, in 6 to 17 ms at ngspice's default gmin and in 0.2 to 8 s at gmin of 1e-15 S at tt and the cold corners (Mechanism). A reference that takes that long to start is what the start-up is there to prevent, so the bench reads each tail 2 ms after its supply is up, and the released off state is its hardest case.

On the schematic, attempt 1 caught the fault at ff_cold and ss_cold (ratio 0.0002), and with attempt 2 (`signoff sim signoff/bridge_fe.toml startup --schematic` on a copy of the tree of commit e3b0d93 with the patch applied) the tail had started by 12 ms after every ramp at ff_cold, and at ss_cold it reached 0.874 after the 10 ms ramp. Those were slow starts that the reading cut short.

The print step of the transient is 20 us, which ngspice also takes as its largest time step. At 1 us a deck of the four ramps from 10 us took about 11 minutes a corner to the same end values, against about 100 s for the five ramps and the released off state now.

## The start-up faults

startup_removed is caught by the startup row at tt, ff_cold and ss_cold in attempt 3 (make signoff on commit 891bc89), and its row is gone from signoff/pending. bridge_fe signs off in that run (SIGNOFF PASS).

The start-up left on after the reference has started is planted as well. startup_left_on (tests/faults/startup_left_on.patch) leaves MS2 out of the primitive list that both the netlist writer and layout/fe_amp.tcl read, and places MS1 in a tier of its own so that it joins the two spines of X. X then stays at VDD through RS, and MS1 keeps pulling PG down. The supply current row catches it at every corner in the same run:

| Corner | Supply current, fault (uA) | Limit (uA) |
|---|---|---|
| tt | 711.4 | 300 |
| ss_hot | 536.3 | 300 |
| ff_cold | 912.3 | 300 |
| ff_hot | 618.8 | 300 |
| ss_cold | 805.3 | 300 |
