Design review
=============

The dogwood-bridge front end reads one off-chip capacitive sensor in a
Meacham-style bridge on SKY130 at 3.3 V. A 100 kHz sine on EXC drives two
res_high_po arms into REF and SENSE, the on-chip MiM reference and the sensor
return the midpoints to VSS, and a preamplifier with a gain of 10 and a second
stage with a gain of 4 amplify the difference. The plan was searched for
failing cases before any design work started, and each case changed the plan.

The six leaf cells, the tiling procs, the layout checker, the passive
characterisation benches, the front end's schematics and benches, and the
layouts of the amplifier fe_amp and of the whole front end bridge_fe are
built, and every row now runs on their RC extractions (doc/fe_amp.md,
doc/bridge_fe.md).


Findings of the first review
----------------------------

Each row gives the case that failed under the earlier plan, the change now in
the plan, and the test or run that must show the change works.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - Both Rb arms returned through one common-mode divider (3 uA, 244 kOhm).
       At x = 1 this shared impedance cut the bridge output to 0.34 of the
       hand value (-66 % and -31 degrees at d = 1 %), and the imbalance row
       failed at every corner.
     - high
     - The common-mode node is removed. Rb and nr*Rb run from EXC to the
       midpoints, Cref and the sensor return them to VSS, and the amplifier
       inputs sit at the DC level of EXC (0 V).
     - Imbalance row at tt, ss_hot and ff_cold, and the hand analysis against
       an ngspice run of the ideal bridge. Run on the schematic: signoff run
       signoff/bridge_fe.toml gives an imbalance error of 0.18 to 1.52 %
       (worst at ff_cold); tests/hand.test holds the hand analysis to the
       ideal bridge.
   * - 2
     - The sensor is off chip, so its pad loaded SENSE alone. In the earlier
       arrangement that capacitance acted in quadrature, and the phase step
       fell to 168 degrees with 10 fF and to 90 degrees with 100 fF.
     - high
     - A grounded capacitance on SENSE now adds to the sensor arm in phase. It
       moves the null by Cp/Cref and leaves the step near 180 degrees. Cref
       in the design file includes the expected external capacitance, and
       the Cref trim of the next release removes its spread.
     - Bench case with 1 pF on SENSE and Cref raised by 1 pF, where the phase
       row must hold. The datasheet gives the null shift per pF. Run on the
       schematic (bench imbalance_pad, stretch row phase_flip_pad): the step
       is 179.53 degrees at tt but 359.6 degrees at ss_hot and ff_cold. Four
       MiM units stand in for the pad's 1 pF at tt and move by 11 to 13 %
       with the capacitor corner while the pad does not, so the null moves
       by more than the 1 % of d. The null shift is 9.67 % of d per pF at tt
       (8.57 at ss_hot, 10.83 at ff_cold; 10 % by hand). Open: the trim of
       the next release, or a Cref part that does not follow the MiM corner.
   * - 3
     - The hand value had no amplifier input capacitance (0.9 to 1.4 pF a side
       with Miller) and used one x at every corner, although x is 1.35 at
       ss_hot and 0.74 at ff_cold. With the plan's gain budgets the error
       reached -20.4 % at ss_hot and -25 % at ff_cold.
     - high
     - The hand value takes Cin from the design file and is evaluated at each
       corner's Rb and Cref, from the sheet values and temperature
       coefficients in the kit's model files. The imbalance budget now sums
       to under 15 %. The formula needs the correction of case 3 below.
     - Unit test of the hand value at the three corners against an ngspice
       run of the same ideal bridge with Cin. Run: tests/hand.test, where
       design/hand.tcl takes Rb and Cref at each corner from the kit's model
       files and the input capacitance as 0.25 pF common-mode and 1.39 pF
       differential-mode a side (design/sizing.tcl), with Cin in the
       denominator only (case 3 below). It agrees with the ngspice .ac run of
       the ideal bridge to the digits printed (doc/bridge.md).
   * - 4
     - The preamplifier pair ran in moderate inversion (gm/Id 17.9), so gm*RL
       was no longer a ratio of two resistors. The gain was 8.67 at ff_cold,
       under the 9 V/V row, and the chain gain moved by -19 % to +13 %.
     - high
     - The bias reference and both pairs run at one current density with an
       inversion coefficient under 0.1. The sizing script prints the gain of
       both stages at the three corners before layout starts. Source
       degeneration is the fallback.
     - Sizing script output at the three corners, preamp_gain row on the
       extracted netlist, and the crossing runs. Run: design/sizing.tcl
       (doc/sizing.md) gives a preamplifier gain of 9.92 to 10.15 and an
       inversion coefficient of 0.10 to 0.16 over the three corners on the
       schematic, and the preamp_gain row is met there (9.89 to 10.18). The
       row on the extracted netlist and the crossing runs are not yet run. MP2 needed its own n-well on its source, since its body effect
       otherwise removes n from I*RB = n*UT*ln(K).
   * - 5
     - The bench sensor was a single kit MiM of Cref's drawn area, while Cref
       is built from N units. Through the kit's edge term (dw 0.15 um) the
       +1 % sensor sat at +0.15 % at tt and at -0.38 % at ss_hot, where the
       phase did not flip.
     - high
     - The bench sensor is N kit MiM devices of Cref's own unit, with d
       applied to the unit length. The edge term is part of the null budget.
     - Imbalance and phase rows at the three corners. Run on the schematic:
       the bench's sensor is 40 kit units with d on the unit length, and the
       phase step is 179.48 to 179.51 degrees.
   * - 6
     - The imbalance error compared magnitudes only. With the amplifier
       inputs swapped, -20 mV against a hand value of +20 mV read as 0 %, and
       a rotation of 31 degrees was invisible.
     - medium
     - The error is the projection of the output phasor onto the signed hand
       phasor, so an inverted output reads 200 %.
     - Unit test of the measure with an inverted and a rotated phasor. Run:
       tests/measures.test (200 % inverted, 14.3 % at 31 degrees).
   * - 7
     - The fourier command of ngspice reports phase in (-180, 180] degrees.
       The difference of the two phases was -180.5 degrees at ff_cold and
       +179.5 degrees at ss_hot, so one corner always fell outside 170 to 190
       degrees.
     - medium
     - The step is arg(V+/V-), mapped into 0 to 360 degrees.
     - Unit tests with both orders of the phasors and with a pair that
       straddles 180 degrees. Run: tests/measures.test.
   * - 8
     - The MiM array's Y11 had no real part, because signoff's extraction is
       C-only and the kit's MiM model is a bare capacitor. Series R came out
       as 0 and Q as 1/0, which stops ngspice and loses the C printed by the
       same run. Driving the bottom plate also added the shield capacitance
       (86 aF/um2, 4.3 %), which alone fails the 2 % row.
     - medium
     - The top plate is driven with the bottom plate and the shield grounded.
       C comes from signoff's netlist (bench mimchar), series R and Q from an
       RC extraction in a separate bench (mimq). A series R of zero or less
       is a failed measure. If Magic's RC extraction fails on this cell, a
       'tool:' row is kept and our own resistance estimate is used instead.
     - mimchar and mimq benches, and a unit test in which R = 0 fails the
       measure. Run: signoff run signoff/primitives.toml, with parasitics =
       "rc" (Magic's RC extraction works on mim_array, so no 'tool:' row).
       mimchar's C error is 0.96 to 1.24 % over the three corners, mimq gives
       a series R of 0.75 Ohm and Q of 1.8e5 to 2.4e5, and
       tests/y11.test fails the measure at R = 0 and below. The
       kit's bare capacitor has no series R, so mimchar takes C from
       Im(Y11) alone. Details in doc/passives.md.
   * - 9
     - Two planted faults would have passed the layout checker. A dummy moved
       outward keeps both centroids in place and a dummy at each row end, and
       a removed ring leaves no ring to test.
     - medium
     - The checker's rules need no list of what a cell contains. Every MOS
       device must lie inside a closed ring of its kind, every MiM unit over a
       shield tied to VSS, and every matched row must be mirror-symmetric
       about its centroid with the dummies included.
     - Faults guard_ring_removed and dummy_off_centroid, and checker unit
       tests on small cases. Run: make check-layout (check/layout.tcl) passes
       on every primitive; both faults are caught by the faults check of
       signoff run signoff/primitives.toml, and tests/layout_check.test holds
       the checker to twelve drawn cases (rings closed, open by one grid,
       missing, elsewhere and of the wrong kind, MiM units with and without a
       shield on VSS, rows symmetric, with a dummy moved in, moved out and
       missing) and to garbled input.
   * - 10
     - No bench exercised the start-up of the constant-gm reference. Every
       bench starts from an operating point, and Newton iteration from 0 V is
       drawn to the live state, so a missing start-up circuit would pass.
     - medium
     - A power-up bench ramps VDD from 0 V with uic (1 us and 1 ms ramps) and
       requires the tail current to end within 10 % of its operating-point
       value. This adds the binding row startup and the planted fault
       startup_removed.
     - startup row at the three corners and in the crossing runs, and fault
       startup_removed. Run on the schematic: the tail ratio is 1.00 at all
       three corners, and the fault is caught (at ff_cold the reference
       without its start-up stays off, ratio 0.0002; at tt and ss_hot it
       starts by itself). The crossing runs are not yet made.
   * - 11
     - The preamplifier pole budget (above 5 MHz) could not be met. With
       Miller, the second stage's input puts about 0.5 pF on a 100 kOhm node,
       which gives a pole near 2.3 to 2.8 MHz.
     - medium
     - The budget is stated at ss_hot. The preamplifier pole must be above
       2.3 MHz, the second stage's above 1.7 MHz with 10 pF, and the two
       together above 1.2 MHz.
     - bandwidth row at the three corners. Run on the schematic: 1.30 MHz at
       ss_hot, 1.79 MHz at ff_cold.
   * - 12
     - The noise margin at ss_hot was 10 % instead of the planned 20 %,
       because gm falls by a factor of 1.2 there while gm*RL stays fixed.
     - medium
     - The tail current is sized for 25 nV/rtHz at ss_hot, and the noise
       budget line is restated.
     - noise row at the three corners, and fault tail_mirror_quarter (hand
       estimate 39 nV/rtHz at tt and 49 at ss_hot). design/sizing.tcl gives
       11.5, 14.5 and 9.3 nV/rtHz at tt, ss_hot and ff_cold on the
       schematic, so the margin is large. The tail is set by the bandwidth
       row rather than by noise (doc/sizing.md). The noise row is met on the
       schematic (14.4 nV/rtHz at ss_hot), and tail_mirror_quarter is
       caught there (32.7 nV/rtHz at ss_hot).
   * - 13
     - Three rows of 40 samples need 120 Monte Carlo runs, about 12 minutes of
       model loading on one core, and more if each d value had a run of its
       own.
     - medium
     - Each sample runs both d values in one run. CI time is budgeted at
       40 minutes on 2 cores.
     - CI run time printed by .ci/run. The three imbalance benches are ac
       runs at 100 kHz, so they need no settling and no integration. A whole
       signoff run of signoff/bridge_fe.toml, with fe_amp on its RC
       extraction, took 25.1 min of user CPU time on 8 cores, against 43.3
       min with the earlier transient benches. With fe_amp, bridge_fe and
       fe_cref all extracted and the decks on ngspice's KLU solver, .ci/run
       on a fresh clone of commit a931e05 took 18 min of wall time on 8
       cores and 50.7 min of user CPU time, 25.3 min over 2 against the 40
       minute budget (doc/bridge_fe.md). A machine of 2 cores has not been
       timed.


Findings of the review of the layout step
-----------------------------------------

Before the front end was laid out, the plan's sections on the front-end
layout, extraction and hand-over views were read against the built
schematics, and short ngspice cases were run where a number was needed. The
rows of the first review above give their figures from the three-corner runs
made before this review. Row 15 changed the bias, and the five-corner figures
of the present design are in doc/sizing.md and in row 15.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 14
     - Cref's own top-plate wiring adds about 109 fF from TOP to VSS beyond
       the kit units (1.1 % of Cref). With the bench sensor still 40 bare kit
       units, the extracted bridge gave an imbalance error of 107 % at tt and
       a phase step of 353 degrees.
     - high
     - The sensor's nominal value is the capacitance that the built Cref
       presents from REF to VSS, as extracted at the same corner. Every other
       parasitic of REF and SENSE is balanced within 2 fF, and the datasheet
       gives the null point at each corner.
     - The imbalance bench drives an instance of fe_cref of its own in a
       first ac run, prints its capacitance as cref_pf, and sets the off-chip
       sensor to that value times 1 + d and 1 - d by alter before the second
       run. It prints the null point as null_pf. With bridge_fe and fe_cref
       laid out and extracted with resistance and capacitance, cref_pf is
       10.108 pF at tt (the kit units and 108.8 fF of Cref's own wiring). On
       commit 84d6fb9 the null lay -0.0171 % (ss_hot) to -0.0286 % (ff_cold)
       of Cref from it, and the imbalance and phase rows were met at the five
       corners (worst 11.86 % at ss_cold, step 181.95 degrees at ss_hot).
       After case 17.1 below, make signoff on commit 4463ca9 puts the null
       +0.0049 to +0.0077 % of Cref from it, with a worst error of 9.23 % at
       ss_cold and steps of 179.98 to 180.14 degrees. make check-balance
       (check/balance.tcl, tests/balance.test) finds REF less Cref's own
       wiring 0.72 fF under SENSE, within 2 fF (doc/bridge_fe.md).
   * - 15
     - The constant-gm bias makes every current follow T/R, and no corner was
       hot with low resistors. The schematic drew 380 uA at ff, 125 C, res
       low, against the 300 uA row.
     - high
     - Two corners join the specification, ff_hot and ss_cold. Every branch
       of the second stage is cut, and the bandwidth is shown to hold.
     - Run on the schematic at the five corners. The second stage's tails
       went from 20 to 12 fingers each (six times the reference instead of
       ten), and RDEG from 4 to 5 segments in parallel to hold its gain. signoff run
       signoff/bridge_fe.toml gives 243.3 uA at ff_hot (115.3 uA at
       ss_cold) and a bandwidth of 1.27 MHz at ss_hot, its worst corner.
       design/sizing.tcl (doc/sizing.md) gives a preamplifier gain of 9.62
       to 10.32 and a second stage gain of 3.95 to 4.11. tests/sizing.test
       holds the supply current at tt within 25 % of the bias equation by
       hand (163.6 uA against 149.5 uA).
   * - 16
     - startup_removed edited only the netlist writer, so after layout LVS
       would fail in place of the start-up row, and the bench probes PRE_P
       inside fe_amp, a net that signoff cannot reach under a layout fault.
     - high
     - Planted faults that change the circuit patch the design file or both
       writers and rebuild layouts, netlists and benches. Every net that a
       bench probes is labelled in the top cell of its block.
     - Faults gain_resistor_halved and tail_mirror_quarter patch the design
       file, and startup_removed patches the primitive list that both the
       netlist writer and layout/fe_amp.tcl read, and each rebuilds layouts,
       netlists and benches. With fe_amp laid out and signed off on its RC
       extraction, signoff run signoff/bridge_fe.toml catches all three, and
       LVS of fe_amp passes on each fault's build (run on copies of the tree),
       so the catch is the row's and not LVS's. PRE_P and PRE_N are labelled in
       fe_amp's top cell. With bridge_fe laid out too, gain_resistor_halved
       and tail_mirror_quarter are still caught on the extractions, but
       startup_removed is not: on the schematic it was caught at ff_cold and
       ss_cold (tail ratio 0.0002), while on bridge_fe's RC extraction the
       reference without its start-up starts after both ramps at all five
       corners. The fault stays open in signoff/pending (doc/bridge_fe.md).
   * - 17
     - The Verilog-A comparison at 100 kHz alone passes a model with no poles
       or with both poles halved, and never compares noise, input
       capacitance or offset.
     - medium
     - The model is compared on f3db within 5 %, phase at 1 MHz within
       5 degrees, input noise and input capacitance at 100 kHz within 10 %,
       and offset by a DC run.
     - Not built yet. It comes with the Verilog-A view.
   * - 18
     - The layout checker groups matched rows across the whole cell by kind
       and gate height, so two correct rows side by side at one height (MP1
       and MP2 in its own n-well) fail together.
     - medium
     - Rows are grouped by ring region as well as by kind and height.
     - Checker cases in tests/layout_check.test. two_rings (pairs of 2 and
       4 fingers a side at one height, each in its own ring) passes, and
       two_rings_moved (the same with a dummy of one pair moved in) fails
       the rows rule and names only that pair. rows-other-ring does the
       same on plain numbers.


Cases found on the signed-off front end
---------------------------------------

Once bridge_fe was signed off on its extraction (commit 6bb343e), its
extracted netlist was simulated again with decks of its own, faults were drawn
at random, and the library was used with random parameter sets, as issue 17
records. The cases below were repaired under that issue, each with its item
number there, under issue 18 (case 18), and under issue 27 (cases 27.1 to
27.3, the layout checker on the built cells).

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17.1
     - In res_ratio the SENSE arm's joins ran on the metal2 track beside the
       ring and the REF arm's on the track next to the row, about 0.4 fF more
       a join and 7.3 fF more over the arm. The extracted bridge left 1.1 to
       1.7 % of the output at Cref + 1 % at the null, the phase step was 181.3
       to 182.0 degrees, and the errors at +1 % and -1 % differed by 5.0 to
       6.3 points. doc/bridge_fe.md gave strap resistance as the cause. INN
       also carried 2.0 fF more common-mode and 78 fF less difference-mode
       input capacitance than INP.
     - high
     - The arms share the tracks, each join of one arm at the distance from
       the ring of the join at its place in the other. The pair's straps are
       mirror images about the row's middle line, and each spine of a mirror
       pair of nets in fe_amp spans the heights of both.
     - make signoff on commit 4463ca9: steps of 179.98 to 180.14 degrees,
       null_residual 0.011 to 0.120 %, the two errors within 0.22 points at
       every corner; the cin bench gives INN 0.6 fF over INP in common mode
       and within 0.6 fF in difference mode. tests/primitives.test
       res-arms-one-distance, res-arms-halves and res-loads-one-distance hold
       the track plan (doc/bridge_fe.md).
   * - 17.2
     - check-balance compared the arm ends only, so the 7.3 fF inside the
       SENSE arm passed it.
     - medium
     - The measure walks each arm in the extraction from REF and SENSE to
       EXC through the kit resistors and holds every node against the node
       at its place in the other arm, each pair and the two sums within
       2 fF.
     - tests/balance.test: a sum and a node just past 2 fF in both orders,
       exactly 2 fF, a node missing from the table and from the extraction,
       an arm cut or branching, garbled tables and extractions, and
       tests/cases/balance/arms_6bb343e.txt (the arm nodes of 6bb343e's
       extraction), which fails at 7.33 fF. make check-balance passes on
       4463ca9 at -0.556 fF, worst node -0.419 fF.
   * - 17.3
     - The rows rule judged only rows of matched devices, so deleting an end
       dummy of fe_rb, a lone series string, passed every check.
     - medium
     - Every row that holds a live transistor or resistor segment, lone or
       matched, must end in a dummy at each side; matched rows are still
       held to the mirror test. No built cell is flagged by design.
     - Drawn checker cases of a series string and a device row with either
       end dummy deleted, which fail, and the same intact, which pass
       (tests/layout_check.test); the fault rb_end_dummy_removed in
       signoff/bridge_fe.toml, caught by make check-layout in make signoff
       on commit 4463ca9.
   * - 17.5
     - The README did not say how to load the package in Magic, the call
       forms, the ranges or the roles, make check-layout deleted a user's
       cells in build/mag and hid the Magic steps' output, and four
       parameter sets built cells that failed later: a one-unit mim_array
       (met5.4), a pair with a gate and a drain on one net (LVS), source
       roles a pair does not draw (dropped without a word), and a name
       already saved in another outdir (written over).
     - medium
     - A README section on using the library with one whole example and a
       table of every proc; check/mag.sh checks a user's cells in place; the
       layouts target removes only the cells it builds. A lone MiM unit's
       metal5 strap reaches the least area, and the other three are refused
       with a message that names the roles or the file.
     - tests/readme_example.test runs the README's example to SIGNOFF PASS,
       tests/mag_check.test holds check/mag.sh, tests/refusals.test the
       refusals, and mim_single is signed off in signoff/primitives.toml.
   * - 18
     - startup_removed was not caught on bridge_fe's extraction: the
       reference without MS1, MS2 and RS started after both ramps at all five
       corners, while on the schematic it stayed off at ff_cold and ss_cold.
       Whether the block has a stable off state, or the bench was too easy on
       it, was not known.
     - medium
     - None to the design. The reference without its start-up has no stable
       off state (loop gain above one from 1 pA to the operating point), but
       every ramp from 0 V with uic began it below its operating point, and
       the operating point with a .nodeset of the off state ended on by gmin
       stepping. The bench now also holds one instance in the off state by
       .ic at full supply and lets it go, and reads every tail 2 ms after its
       supply is up. startup_left_on (MS2 left out) is planted as well.
     - make startup-report at a0ab84b (loop gain at five corners on schematic
       and extraction, tests/loop_gain.test, tests/loop.test with the hand
       value within 25 %); study/startup/mechanism.tcl on c6a8a98 with the
       fault (the Cw pair of runs); the three bench attempts in the fault's
       runs at b78f283, 11767c0 and 891bc89. In the last, startup_removed is
       caught at tt, ff_cold and ss_cold (tail ratio 5e-5 to 7e-5 from the
       off state), startup_left_on by supply_current at every corner (536 to
       912 uA), and bridge_fe signs off (doc/startup.md).

   * - 27.1
     - ``dogwood::mim_array {name c07 rows 3 columns 4 ports {body NODE_1}}``
       builds a correct cell, but check/mag.sh failed it with "30 of 30 MiM
       units not over a shield on VSS", because the shield rule took its net
       from a port named VSS. The same rule passed a shield that is on the
       VSS port's net but not on the bottom plates, with the rim's via2
       erased.
     - medium
     - The shield under each MiM unit must be on the node of that unit's own
       bottom plate, as the extraction names it. A probe and the extraction
       that name one node by two labels are taken to one node through the
       extraction's equiv lines. The VSS port's probe is no longer read.
     - tests/layout_faults.test faults-c07 (c07 through check/mag.sh,
       PASS). tests/layout_check.test: drawn cases mim_body_renamed (PASS),
       mim_shield_apart and mim_wrong_net (shields FAIL); shield-bottom,
       shield-renamed, shield-other-net, shield-port-ignored, shield-alias,
       shield-empty, shield-no-plates, shield-no-probe, aliases-read and
       aliases-missing.
   * - 27.2
     - The checker judged no MiM unit for dummies and reported 0 rows for
       mim_array, because it took every MiM unit as live and left MiM units
       out of the rows rule. The left dummy of mim_array's second live row,
       deleted with its via3 and metal4 tie and the rim's via2 under it
       (tests/faults/mim_dummy_removed.patch), passed it. On a copy of the
       sources at bde65f5 (layout, lib and design as at 3c7d470),
       ``signoff run signoff/primitives.toml --only drc,lvs`` caught that
       copy only by capm.2b at the two corners of the gap, and passed drc and
       lvs on mim_array with metal3 painted where the dummy stood
       (tests/faults/mim_dummy_filled.patch).
     - medium
     - A MiM unit is live where its top plate is off its bottom plate's
       node, and a dummy where both plates are on one node. The rows rule
       requires every live unit to have a unit, live or dummy, one pitch
       away on each of its four sides within its ring, the pitch along each
       axis being the least spacing of two units on one line of that ring.
       The rows that hold live MiM units are counted among the rows judged.
     - tests/layout_faults.test faults-mim_dummy_removed and
       faults-mim_dummy_filled (rows FAIL, naming the live unit at 18.0
       30.0 um), faults-mim-intact (mim_array, mim_single and fe_cref pass
       with 40, 1 and 40 live units). tests/layout_check.test: drawn case
       mim_dummy_top (rows FAIL); mim-units-live, mim-ringed, mim-no-left,
       mim-no-right, mim-no-bottom, mim-no-top, mim-alone,
       mim-dummies-alone, mim-hole, mim-at-limit, mim-other-ring and
       mim-not-matched.
   * - 27.3
     - With the EXC label and port of bridge_fe erased, LVS and check-balance
       fail, but the checker passed after judging 10 of 11 matched rows and
       17 of 19 centroid groups of the build at 3c7d470. EXC then joins the
       first segments of the two arms and nothing else, so it was taken for
       an inner join and the two arms of the ratio array for one.
     - low
     - check/mag.sh lists beside each flattened copy the port labels of
       every subcell that holds cells of its own, since flattening drops
       their port marks. Where such a port sits on a net that the cell's own
       ports leave as an inner join, the arms are split there as well, and
       if that gives more matched rows or groups, the rows and centroids
       rules fail and name the join (fe_bridge_arms_0.EXC). A cell drawn
       flat, or a primitive whose own EXC label is erased, has no subcell
       port at the join, and there the checker still sees one arm; LVS
       catches it (the port EXC has no label on a drawn shape of the top
       cell).
     - tests/layout_faults.test faults-label-erased and faults-label
       (bridge_fe without EXC fails rows and centroids, one row and two
       groups short). tests/layout_check.test: drawn cases arms_unlabelled
       (rows and centroids FAIL) and arms_labelled (PASS); held-rows,
       held-centroids, inner-joins, hier-ports, hier-orphan, hier-badlabel,
       hier-badport, hier-variable, hier-variable-unset, hier-command,
       hier-arrays, hier-flat-two_rings, hier-flat-arrayed,
       hier-flat-arrayed_row and hier-read-missing. The miss:
       faults-label-primitive (res_ratio without EXC passes), listed in
       tests/misses.txt.

Findings of the review of the hand-over views and the statistics studies
-------------------------------------------------------------------------

Before the views, mc500 and the supply crossings were built, the whole plan
was read against the signed-off front end's figures. The rows below are taken
up with the issues that build their parts; rows 19 and 23 come with the
model that they concern.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - mc500 as first planned sampled gain at ss_hot and ff_hot, but gain's
       least margin is at ss_cold (9.55 against 9.0), where the worst
       imbalance error also lay. The note could report full gain yield while
       ss_cold dies fail.
     - medium
     - Each statistical row runs at the corner where the latest signoff run
       gives it the least margin, read from that run's spec/values.csv by
       study/mc500/plan.tcl with the margin of check/crossings.tcl, and the
       note names the corner and the run it was read from.
     - tests/mc500.test (mc500-choose, mc500-choose-first and
       mc500-choose-last: the corner of least margin when it comes first and
       last in the values; a missing, garbled, misplaced and unknown row
       fail). make mc500 is
       written but its 500- and 200-sample run has not been made
       (signoff/pending), so no run covers the note yet.
   * - 20.1
     - The imbalance bench's probe of Cref was a separate fe_cref whose own
       mismatch added to the bridge's, so a sampled run counted Cref's spread
       about 1.4 times.
     - low
     - The probe runs with mismatch_factor at 0 and the bridges, after a
       reset, with their own sample again, so the sensor is the nominal Cref.
     - ``signoff sim signoff/bridge_fe.toml imbalance --samples 3`` on a
       copy of bde65f5 with the change: cref_pf 10.108232 pF in all three
       samples (10.10754 to 10.10827 before), null_pf within 1e-4 pF of the
       old deck's in each sample.
   * - 21
     - A user who places bridge_fe.sym in xschem has nothing to simulate. The
       schematics live in build/spice as one .subckt for each primitive, the
       extractions are not committed, and an OSDI model is an N device, not
       the X line that a subcircuit symbol writes. A testbench run in the
       built tree passes all the same.
     - high
     - views/fe_amp.spice and views/bridge_fe.spice are the schematic
       writer's netlists flattened to one .subckt of kit device lines each,
       written by design/views.tcl (make views, run before signoff in make
       signoff) and held to fresh copies by [[rebuilt]] in
       signoff/bridge_fe.toml, as are the symbols and the testbench. Each
       symbol is a subcircuit whose spice_sym_def includes the netlist of its
       own name, with its pins in the .subckt's order. The model's wrapper
       subcircuit with fe_amp's ports comes with the Verilog-A view.
     - tests/symbols.test copies views/ alone into a scratch folder with a
       HOME holding .xschem, netlists one-instance schematics of both symbols
       with xschem in batch (X line in the .subckt's port order, include of
       views/NAME.spice; a pin moved off its place and a symbol naming no
       netlist fail), and netlists and runs views/bridge_fe_tb.sch with
       ngspice against the kit. At tt its output is 17.9430 mV at 170.874
       degrees over EXC, against 17.9431 mV and 170.874 degrees from signoff
       sim signoff/bridge_fe.toml imbalance --schematic --corner tt, run in
       the same test (limits 1 % and 0.01 rad). The sensor is the kit's
       expression for Cref's 40 cap_mim_m3_1 units times 1.01, the bench's
       probed Cref(1 + d). signoff run signoff/bridge_fe.toml --only rebuilt
       passes 5 of 5 items.
   * - 22
     - ``lef write -hide`` on bridge_fe as built at 2ae10da gave OUTP and
       OUTN as 272 and 271 um of their metal4 spines reaching into the
       block, SENSE as 48 um of its metal4 run ending 0.5 um under the top
       edge, and VDD and VSS as 2 by 42 um and 2 by 44 um pieces at the
       lower end of the left rails only, with no pin on the right rails and
       no direction or use on any pin. A router could join SENSE far inside
       the block, away from the point that the REF/SENSE balance assumes,
       and a power router found almost nothing to join.
     - medium
     - Every signal pin is a port label on the cell's boundary, with its
       class and use: EXC (metal3) and SENSE (metal4) on the top edge, OUTP
       and OUTN on the bottom edge, and for fe_amp INP and INN on the top
       edge. The spines, the EXC wire and REF's spine end on the edge, so
       SENSE has no stub that REF lacks. VDD and VSS are labelled along both
       rails. ``layout/lef.tcl`` writes the abstracts with ``lef write -hide
       -pinonly`` into build/lef (make views), and views/fe_amp.lef and
       views/bridge_fe.lef are committed copies. The rails are to be
       strapped along their length where the block is placed (row 22.1).
     - signoff run signoff/bridge_fe.toml in a fresh clone of af634e4
       (00:53 to 01:19 UTC on 2026-12-23): SIGNOFF PASS, lef (6 of 6 items:
       pins on their own nets, every piece of metal under a PIN or OBS) and
       rebuilt (7 of 7, views/*.lef equal to build/lef/*.lef) on fe_amp and
       bridge_fe, every binding row met (preamp_gain 9.93 to 10.12) and the
       five faults caught. make check-lef (check/lef_pins.tcl,
       tests/lef_pins.test): every signal pin touches the SIZE box, and a
       pin one 5 nm grid step inside any edge fails, as does every signal
       pin of the LEF of 2ae10da's layout (0.5 to 1.1 um inside). make
       check-balance: REF less Cref's own wiring less SENSE -0.909 fF
       (-0.910 fF before).
   * - 22.1
     - With the rails pinned along their length, signoff's extraction holds
       each rail at one potential, where before it fed the block at the
       lower end of the left rails alone. The preamplifier's tail current at
       tt fell by 4.2 % and the preamplifier gain from 10.10 to 9.75 (9.56
       at ff_cold), because the weak-inversion mirrors and I*RB (66 mV)
       follow drops of a millivolt along the rails.
     - medium
     - K from 16/4 to 17/4 brings the gain back to 10.12 at tt on the
       pinned extraction. The figures hold for rails strapped along their
       length, which the README asks of the integrator. A layout that takes
       each diode and its copies, and MP1 and RB, from one point of their
       rail is not built (doc/supply.md, Feed of the rails).
     - The ac bench on 2ae10da and on that tree with the pins (tail_mv 927.46
       and 888.85 mV at tt; 886.58 mV with a small box at the foot of both
       rails, 915.6 mV with the left rails pinned alone). make supply-budget
       on af634e4: bias current within 0.107 %, preamplifier gain within
       1.548 %, chain gain within 2.822 % from 3.0 to 3.6 V.

Findings of the review of the supply mend
-----------------------------------------

Before the supply mend of the first release and before any block of the next
release, the plan's sections on supply independence and the next release were
read against the built schematics, with short ngspice cases on them and on
kit devices. Rows 24 and 25 bear on the mend and were taken up under issue 26;
rows 26 to 29 bear on the next release's blocks and wait for them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The mend as first planned cascoded MN1, MN3 and the tails but not MP2,
       whose source-drain voltage follows VDD (2.15 to 2.75 V) while MP1 is a
       diode. With ideal cascodes everywhere else the preamplifier's tail
       current still moved by about 2 % at ss_cold from 3.0 to 3.6 V against
       the 1.5 % budget, and the cascoded tails, no longer drawing their
       excess, left the preamplifier gain at 8.89 at ss_cold and 3.0 V.
     - high
     - MP2 is cascoded (MC2) as well as MN1 (MC1), MN3 (MC3) and the
       preamplifier's tail (MCT), each a device_row in its own ring, with
       two bias stacks of their own (doc/supply.md). The study of each
       mirror's share (make supply-share on the design of eb655af) puts 3.2
       of the bias current's 7.1 points at tt on MP2 and 2.9 on the tail.
       The gain is re-centred by RB (18 to 15 segments) with K = 4, to 10.10
       at tt on the extraction.
     - make supply-budget in make crossings on commit bde65f5
       (check/supply.tcl, tests/supply.test), on the extraction at five
       corners and five supplies from 3.0 to 3.6 V: bias current within
       0.21 %, preamplifier gain within 1.62 %, chain gain within
       2.92 % (ff_hot at 3.0 V). preamp_gain 9.94 to 10.10 at five corners in the
       signoff run of the same commit; the start-up faults caught there
       (startup_removed by startup, tail ratio 4.7e-5 at ff_cold; startup_left_on by supply_current, 678 to 1081 uA).
   * - 25
     - No headroom for pfet cascodes on the second stage's tails. T2A and
       T2B sit at PRE plus a VSG, about 1.9 V, so at 3.0 V the room left
       above MPT's diode voltage is -0.18 V at ss_cold and under 0.04 V at
       tt, ss_hot and ff_cold.
     - high
     - The second stage's tails are not cascoded, and the second stage rests
       on RDEG (gm*Rdeg/2 about 0.6). Its gain moves by about 1.3 % between
       3.0 and 3.3 V, which the chain budget carries. The second pair went
       from 24 to 20 fingers a side, which took the bandwidth at ss_hot on
       the extraction from 1.048 to 1.107 MHz.
     - The chain gain line of make supply-budget (above); imbalance_offset
       at ss_cold and 3.0 V in the same make crossings, 12.65 % (22.94 %
       before the mend); bandwidth at ss_hot and 3.0 V there, 1.106 MHz.

Cases of the second review
--------------------------

A second reading of the plan, with nothing simulated, raised three cases. Each
was tested with the shortest run or hand calculation that could decide it.
All three hold, though case 1 holds with smaller numbers than stated. Each
case ends in a rule that its part must meet; the table says where the part
now stands.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Case
     - Outcome
     - Status
     - Part
   * - 1
     - Holds. A 35 mV DC input cuts the undegenerated second stage's gain by
       10.6 % at tt and 15.7 % at ff -40 C, against a 5 % budget.
     - fixed: the second stage is degenerated, and 50 mV at its input moves
       its gain by 0.68 to 2.07 % over the five corners (design/sizing.tcl);
       the row imbalance_offset of signoff/bridge_fe.toml (bench
       imbalance_offset, +5 mV and -5 mV at the preamplifier input) is met
       on fe_amp's RC extraction, worst 17.89 % at ss_cold (doc/bridge_fe.md)
     - second stage
   * - 2
     - Holds. 384 Ohm in one arm moves the null by 0.27 % of Cref and the
       output at d = 1 % by 26 %.
     - fixed: reschar runs on the RC extraction, and the imbalance bench
       runs on bridge_fe's RC extraction with the arms' strap and contact
       resistance (worst 11.86 % at ss_cold, doc/bridge_fe.md)
     - reschar bench, imbalance bench
   * - 3
     - Holds. The plan's formula is too large by exactly (Cref + Cin)/Cref,
       1.10 with Cin = 1 pF.
     - fixed: design/hand.tcl solves the bridge with Cin in the denominator
       only (tests/hand.test)
     - hand analysis

Case 1: second-stage gain under the preamplifier offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stages are DC coupled, so the preamplifier's input offset reaches the
second pair multiplied by 10. An offset at its 3-sigma budget of 3.5 mV
becomes 35 mV, and one at the 5 mV limit becomes 50 mV. In weak inversion the
pair's small-signal gain falls as sech^2(V/(2*n*UT)), so a DC input of that
size moves the second stage's gain well outside its 5 % budget.

We ran ngspice .op and .ac analyses (100 kHz) on one pfet_g5v0d10v5 pair with
the kit's models, one device of W = 100 um and L = 1 um a side, an ideal tail
current source, ideal load resistors to VSS and the gates at 0.5 V. The
differential gain was taken with a DC differential input of 0, 35 and 50 mV.
The load was chosen for a gain near 4. The decks are in study/review2, one for
each row below in order: pair_tt_2u_g4.sp, pair_tt_2u_g4_bvdd.sp,
pair_tt_10u_g4.sp, pair_ff_m40_2u_g4.sp, pair_ff_m40_10u_g4.sp,
``pairdeg_tt_27_k2.sp`` and ``pairdeg_ff_-40_k2.sp`` (run as ngspice -b DECK).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 18 18

   * - Corner and bias
     - gm/Id (1/V)
     - Gain at 0 mV
     - Gain fall at 35 mV
     - Gain fall at 50 mV
   * - tt, 27 C, tail 2 uA, RL 197 kOhm, bulk at source
     - 20.3
     - 3.91
     - 10.6 %
     - 20.2 %
   * - tt, 27 C, tail 2 uA, RL 197 kOhm, bulk at VDD
     - 23.4
     - 4.52
     - 13.6 %
     - 25.4 %
   * - tt, 27 C, tail 10 uA, RL 42 kOhm, bulk at source
     - 19.2
     - 3.94
     - 9.4 %
     - 18.0 %
   * - ff, -40 C, tail 2 uA, RL 197 kOhm, bulk at source
     - 25.5
     - 4.89
     - 15.7 %
     - 29.1 %
   * - ff, -40 C, tail 10 uA, RL 42 kOhm, bulk at source
     - 23.5
     - 4.82
     - 13.3 %
     - 25.1 %
   * - tt, 27 C, 1 uA per side, 197 kOhm between the sources, RL 591 kOhm
     - 20.3
     - 3.87
     - 0.43 %
     - 0.88 %
   * - ff, -40 C, 1 uA per side, 197 kOhm between the sources, RL 591 kOhm
     - 25.5
     - 4.16
     - 0.41 %
     - 0.85 %

The gm/Id column is for one device at zero input. In the degenerated rows it is
the value from the undegenerated pair at the same current.

The case holds, with smaller numbers than it states. It assumes 2*n*UT of
72 mV (n = 1.39). The thick-oxide pfet_g5v0d10v5 has n near 1.9 at tt with its
bulk at the source (gm/Id stays at 21.5 even at 0.1 uA per device), so 2*n*UT
is about 98 mV and sech^2 predicts 11.7 % at 35 mV, close to the 10.6 % from
the run. The fall is still two to three times the second stage's 5 % budget
at 35 mV, and 18 to 29 % at 50 mV. Note also that the weak-inversion
gm/Id of about 27 quoted in finding 4 is out of reach for this device, so the
sizing script must take n from the kit's model when it computes the inversion
coefficient.

Rule for the second stage. Its differential gain must stay within 5 % of its
zero-input value for a DC differential input of up to 50 mV (the 5 mV offset
limit times the preamplifier gain) at tt, ss_hot and ff_cold. An
undegenerated weak-inversion pair cannot meet this, so source degeneration is
part of the second stage and no longer a fallback. In the run above a resistor
between split sources with gm*Rdeg/2 = 2 kept the fall under 1 % at tt and at
ff -40 C. The sizing script prints the second stage's gain at 0 and 50 mV of
DC input at the three corners, and the imbalance bench runs with a DC offset
source of -5 mV and +5 mV at the preamplifier input as well as without one.

Case 2: wiring resistance in the bridge arms
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reschar ratio row and the imbalance bench both run on signoff's netlist,
whose extraction is C-only. Wiring resistance in series with one arm is then
invisible to both, although it unbalances the bridge like a ratio error.

This was checked by hand and with an ngspice .ac run of the ideal bridge at
100 kHz that adds 384 Ohm in series with the SENSE arm
(study/review2/bridge_wire.sp). Magic's extraction
table for the kit gives li 12.8 Ohm/sq, metal1 0.125 Ohm/sq and 9.3 Ohm per
mcon contact.

- 30 squares of li give 30 * 12.8 = 384 Ohm, and 384 Ohm in 159 kOhm is a
  ratio error e = 0.24 %, above the 0.1 % reschar row.
- The SENSE midpoint's pole is 2*pi*f*Rb*(1 + e)*(Cref + Cin + d*Cref). To
  first order the ratio error acts as a sensor change of e*(Cref + Cin)/Cref,
  which is 0.27 % of Cref with Cin = 1 pF (0.24 % with no Cin).
- At d = 1 % the output therefore moves by 27 % of the hand value, with
  opposite signs at +1 % and -1 %. Against the corrected hand value of case 3
  the ngspice run gives +26.0 % and -26.0 %, past the 20 % imbalance row.
  The phase step stays at 179.5 degrees, because the null moves by much less
  than d.

The case holds. The stated 24 % output error is the figure without Cin.

Rule for the reschar and imbalance benches. reschar measures the ratio on an
RC extraction of res_ratio, with its straps and contacts, and the imbalance
bench runs on a netlist that carries the extracted resistance of the bridge
nets from EXC to REF and from EXC to SENSE. The resistance difference between
the two arms, wiring and contacts included, must stay under the 0.02 % ratio
share of the null budget, which is 32 Ohm (2.5 squares of li, about 250
squares of metal1, or three mcon contacts but not four). Note that the locked
reschar limit of 0.1 % is five times looser than that share. A ratio error at
0.1 % moves the output at d = 1 % by about 11 %, so the imbalance bench, and
not reschar, holds the null budget.

Case 3: input capacitance in the hand formula
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan puts x = 2*pi*f*Rb*(Cref + Cin) into Vdiff/Vexc = -d*jx/(1 + jx)^2
everywhere. A change d of the sensor changes only the sensor's share of the
SENSE capacitance, by d*Cref, so Cin belongs in the pole of each midpoint but
not in the numerator.

With xr = 2*pi*f*Rb*Cref and xt = 2*pi*f*Rb*(Cref + Cin), REF is
1/(1 + j*xt) of EXC and SENSE is 1/(1 + j*xt + j*d*xr). The first-order term
in d gives::

    Vdiff / Vexc = -d * j*xr / (1 + j*xt)^2

This is the bridge transfer function of the thesis on high-Q passives and an
integrated bridge resonator (section 4.2) with the amplifier's load added to
both arms. It is the plan's formula times Cref/(Cref + Cin). If the input
capacitance differs between common and differential mode (Miller acts on the
differential mode only), the two factors of the denominator take their own
x::

    Vdiff / Vexc = -d * j*xr / ((1 + j*xcm) * (1 + j*xdm))

An ngspice .ac run of the ideal bridge at 100 kHz (study/review2/bridge_pair.sp:
Rb = 159 kOhm, Cref = 10 pF, Cin = 1 pF on both midpoints, EXC 100 mV, so
xt = 1.099 and xr = 0.999) gave the following.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Quantity
     - d = +1 %
     - d = -1 %
   * - abs(V(SENSE) - V(REF)) from ngspice
     - 0.4503 mV
     - 0.4548 mV
   * - Odd part, abs(V+ - V-)/2, from ngspice
     - 0.4525 mV
     - 0.4525 mV
   * - Plan's formula
     - 0.4978 mV
     - 0.4978 mV
   * - Corrected formula
     - 0.4525 mV
     - 0.4525 mV
   * - Projection error against the plan's hand value
     - -9.5 %
     - -8.6 %
   * - Projection error against the corrected hand value
     - -0.50 %
     - +0.50 %
   * - Phase step, arg(V+/V-)
     - 179.5 degrees
     - 179.5 degrees

The odd part matches the corrected formula within 1e-5, and the plan's formula is
larger by 1.100, which is (Cref + Cin)/Cref. A second run (study/review2/bridge_cmdm.sp) with 0.5 pF to
ground on each midpoint and 0.25 pF between them (so 0.5 pF in common mode
and 1 pF in differential mode a side) matched the split-denominator form to
3e-6, while the form with the differential-mode x in both factors was 2.5 %
low.

The case holds. Left in, the error would use about 9 of the imbalance budget's 15 %
and three times its 3 % share for the hand model. The plan's budget row of
about 18 mV at the output already agrees with the corrected formula
(0.4525 mV times 40 is 18.1 mV), while the plan's formula gives 19.9 mV.

Rule for the hand analysis. The hand value uses xr in the numerator and xt in
the denominator, or xcm and xdm when the design file gives both input
capacitances. Its unit test against the ngspice run of the ideal bridge with
Cin compares the odd part (V+ - V-)/2, because each single d value carries a
second-order term of about 0.5 % at d = 1 %.
