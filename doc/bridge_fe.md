# Front-end layout

bridge_fe is laid out by `layout/bridge_fe.tcl` from three primitives on fe_amp's axis: the ratio array of the arms (fe_bridge_arms, 20 segments an arm, 1:1) on top, Cref (fe_cref, 40 MiM units in 8 rows of 5 inside a ring of dummy units) under it, and fe_amp at the bottom.

![bridge_fe as KLayout draws the GDS that Magic writes (make pictures)](bridge_fe.png)

The arms' chains start at the two ends of the row, and the two start pieces are joined in metal3 over the array, so EXC feeds both arms from one point on the axis, where it rises to its pin on the top edge. REF and SENSE end near the two ends of the row, one column apart from mirror places. Each leaves its piece straight down into a lane, runs out to the line of INN or INP and follows it down in metal4 from the top edge to fe_amp's input. The SENSE pin is on the top edge, and REF runs up to the top edge as well, so the two runs match. No wire crosses REF or SENSE but the VSS taps of the arms and of Cref, which cross their metal4 in metal3. Cref's top plates join REF in metal5 at the right end of their lowest row, with a step up between the rows so the stub clears the dummy units, and SENSE has the mirror image of that stub outside Cref. OUTP and OUTN are pinned at the bottom edge and VDD and VSS on fe_amp's rails, which run the whole height.

## Sign-off on the extraction

signoff/bridge_fe.toml gives fe_amp, bridge_fe and fe_cref their layouts with parasitics = "rc". All three are clean in both DRC decks and pass LVS. The extracted column is from `make signoff` (signoff run signoff/bridge_fe.toml) on commit 4463ca9, after the arms' joins and the amplifier's inputs were balanced (next section). The schematic column is from `signoff run --only spec` on a copy of commit 84d6fb9 with the three layouts taken out of the configuration; the schematics have not changed since.

| Row | Limit | Schematic, worst | Extracted, worst |
|---|---|---|---|
| preamp_gain | 9 to 11 V/V | 9.66 at ss_cold | 9.55 at ss_cold |
| noise | at most 30 nV/rtHz | 14.34 at ss_hot | 14.48 at ss_hot |
| supply_current | at most 300 uA | 243.3 at ff_hot | 239.3 at ff_hot |
| offset | within 5 mV, 3 sigma of 40 | 2.33 at tt | 2.82 at tt |
| bandwidth | at least 1 MHz | 1.27 at ss_hot | 1.04 at ss_hot |
| imbalance | at most 20 % | 3.75 at ss_cold | 9.23 at ss_cold |
| phase_flip | 170 to 190 deg | 179.47 at tt | 180.14 at ss_hot (179.98 to 180.14) |
| startup | 0.9 to 1.1 | 1.00 | 1.00 |
| imbalance_offset | at most 20 % | 11.15 at ss_cold | 16.85 at ss_cold |
| resolution_excess (own, binding) | at most 1.10 | 1.078 at ss_hot | 1.085 at ss_hot |
| psrr (stretch) | at least 50 dB, 40 samples | 63.0 | 62.1 |
| area (stretch) | at most 100,000 um2 | not laid out | 90,323 um2 |
| imbalance_mismatch (stretch) | at most 20 %, 40 samples | 33.2 (missed) | 39.8 (missed) |
| phase_flip_pad (stretch) | 170 to 190 deg | 359.56 at ss_hot (missed) | 359.62 at ss_hot (missed) |

Every binding row is met at the five corners on the extraction, and the run ends SIGNOFF OPEN on the one fault then open, startup_removed. With the start-up bench of doc/startup.md, make signoff on commit 891bc89 catches it and ends SIGNOFF PASS, with the same figures in this table. The preamp_gain, noise, supply_current, offset and resolution_excess figures are those of commit 84d6fb9 to the printed digit, and the bandwidth at ss_hot went from 1.04 to 1.05 MHz.

## Arms and inputs in balance

On commit 84d6fb9 (and 6bb343e) the imbalance error on the extraction was not the same at +1 % and -1 %: at tt 2.18 % and 7.87 %, at ss_cold 6.87 % and 11.86 %. The phase step was 181.3 to 182.0 degrees, and an output of 1.1 to 1.7 % of the output at Cref + 1 % was left at the null, at right angles to the slope. We gave the arms' strap and contact resistance as the likeliest cause, which was wrong. The cause was the capacitance of the joins between the segments. In res_ratio each arm had a metal2 track of its own on each side of the row, A next to the row and B beyond it, next to the ring, so every join of the SENSE arm carried about 0.4 fF more than the join at the same place in the REF arm: 7.3 fF more over the 19 nodes of the arm (tests/cases/balance/arms_6bb343e.txt). The REF and SENSE check compared the arm ends only, so it passed.

The two arms now share the tracks. A piece in the half of the row nearer its arm's start lies on the track next to the row, one in the far half on the track beyond, so the join at each place of the two arms lies at one distance from the ring. Only the join across the centre differs, since the REF arm's is 8.1 um long and over two SENSE segments, against 3.1 um for the SENSE arm's; it takes the inner track and the short one the outer. The balance measure now walks both arms in the extraction and holds each node against its mirror node. On the same build, `make check-balance` gives:

| Figure | 6bb343e | 4463ca9 |
|---|---|---|
| REF less Cref's own, less SENSE | 0.699 fF | -0.724 fF |
| SENSE arm less REF arm, 19 nodes inside | 7.330 fF (FAIL) | -0.556 fF |
| Worst node pair | 0.470 fF at node 11 | -0.419 fF at node 10, the centre |

The amplifier's inputs were out of balance as well. In the ABBA pair the straps ran drain_a, drain_b, source, body from the bottom, with gate_b's pad line below and gate_a's above, so INN sat beside PRE_N and INP beside the body strap. In fe_amp's extraction INN coupled 12.5 fF to PRE_N and INP 3.7 fF to PRE_P. The straps are now mirror images about the row's middle line (drain_a, body, source, body, drain_b), so each gate strap has the other side's drain beside it. INN's metal4 spine also ran about 11 um further down than INP's, to a tap on the lower pad line, and now each spine of a mirror pair spans the heights of both. The cin bench (`signoff sim signoff/bridge_fe.toml cin`, each input's current over its own voltage at 100 kHz, on the extracted fe_amp) gives at tt:

| Input capacitance at tt | 6bb343e | 4463ca9 |
|---|---|---|
| Common mode, INP and INN | 331.1 and 333.1 fF | 336.0 and 336.6 fF |
| Difference mode, INP and INN | 1746.1 and 1668.1 fF | 1649.9 and 1649.6 fF |

At the other four corners INN stays 0.6 fF over INP in common mode and the two agree within 0.6 fF in difference mode. The 6bb343e column is from the same deck run on a copy of that commit.

The imbalance bench on commit 4463ca9 (make signoff) then gives:

| Corner | cref_pf | null_pf | Null shift (% of Cref) | Error at +1 % and -1 % | Step (deg) | null_residual (%) |
|---|---|---|---|---|---|---|
| tt | 10.10823 | 10.10887 | +0.0063 | 4.91, 4.78 | 180.04 | 0.035 |
| ss_hot | 11.44845 | 11.44933 | +0.0077 | 2.34, 2.23 | 180.14 | 0.120 |
| ff_cold | 8.85770 | 8.85813 | +0.0049 | 8.15, 7.99 | 179.99 | 0.011 |
| ff_hot | 8.85770 | 8.85820 | +0.0056 | 3.15, 2.93 | 179.98 | 0.018 |
| ss_cold | 11.44845 | 11.44926 | +0.0071 | 9.23, 9.16 | 180.13 | 0.116 |

null_residual is what is left at the null point, the part of the output at right angles to the slope, in % of the output at Cref + 1 % (bench/imbalance_post.tcl). The two errors now agree within 0.22 points, against 5.0 to 6.3 points before, and the step is within 0.14 degrees of 180. The output at the nominal sensor, where it also carries the null shift, is 0.49 to 0.79 % of the output at Cref + 1 %, against 2.4 to 3.0 % on 6bb343e. The null shift and residual columns are from the run's printed phasors and null_pf, through measures::null_point and measures::null_residual.

## Cref and the null

The imbalance bench sizes the off-chip sensor from a probe of fe_cref, extracted with its own top-plate wiring, at the run's corner (cref_pf), and prints the sensor capacitance at the null (null_pf).

Cref's own wiring is 108.8 fF, 1.09 % of the kit units at tt. On commit 4463ca9 the null lies +0.0049 to +0.0077 % of Cref above the probed Cref (table above). On 6bb343e it lay -0.0171 % (ss_hot) to -0.0286 % (ff_cold) below it, and the -0.034 % that a reading of the rounded pF figures gives at ff_cold overstates it.

## REF and SENSE balance

`make check-balance` extracts bridge_fe and fe_cref with signoff and runs `check/balance.tcl`: every wiring capacitance off REF, less Cref's own wiring, against every one off SENSE, and each node inside the REF arm against the node at its place in the SENSE arm. On commit 4463ca9 REF carries 260.2 fF, of which 108.8 fF is Cref's own, and SENSE 152.1 fF, so REF less Cref's own is 0.72 fF under SENSE, within the 2 fF limit, and the arms agree as in the table above. A first floorplan whose SENSE stub stopped outside Cref while REF's ran into it measured 4.3 fF, which is why the stubs are now mirror images.

## Resolution

The resolution bench gives, on the extraction (make signoff on commit 4463ca9; the figures are those of 84d6fb9 to the printed digit):

| Corner | Resolution (aF/rtHz) | Thermal limit (aF/rtHz) | resolution_excess | Amplifier share of output noise (%) |
|---|---|---|---|---|
| tt | 15.20 | 14.53 | 1.046 | 8.6 |
| ss_hot | 19.33 | 17.82 | 1.085 | 15.0 |
| ff_cold | 12.70 | 11.98 | 1.061 | 11.1 |
| ff_hot | 16.46 | 15.65 | 1.052 | 9.6 |
| ss_cold | 14.56 | 13.63 | 1.068 | 12.4 |

The limit is 2*sqrt(2)*sqrt(4kT*Cref/w)/Vexc with Vexc the 0.1 V peak excitation, 14.53 aF/rtHz at tt, which tests/resolution.test holds to the hand value. The share, 1 - (limit/resolution)^2, is over the plan's 5 % at every corner, although resolution_excess stays under 1.10. As defined it also takes in what the bridge loses to the amplifier's input capacitance, so it overstates the amplifier's own noise; the two have not been separated. The bench's sensor and its Cref for the limit are still 40 kit units, not the probed fe_cref.

## Arms against mismatch

The stretch row imbalance_mismatch is missed, 42 % worst over 40 samples on the extraction. By hand, one res_high_po segment (1.41 by 33.3 um) has a sheet mismatch of 2.06 %*um over the square root of its area, 0.30 % at one sigma; an arm of 20 in series 0.067 %, and the difference of the two arms 0.095 %, which moves the null by the same share of Cref. Three sigma is then 0.28 % of Cref, over the 0.2 % aimed at. Keeping Rb at 20 segments, an arm must be chains in parallel of twice as many segments each, so the least that meets 0.2 % is two chains of 40 an arm (three sigma 0.14 %), 160 segments for the two arms against 40 now. That adds about 11,500 um2 of segments and takes bridge_fe past 100,000 um2, over both the plan's 60,000 um2 and the stretch row, so the arms were not enlarged.

## Planted faults

gain_resistor_halved and tail_mirror_quarter are caught on the extraction (preamp_gain and noise), rb_end_dummy_removed by the layout checker, startup_left_on (MS2 left out, so the start-up stays on) by the supply current at every corner, and startup_removed by the startup row at tt, ff_cold and ss_cold. Without its start-up the reference has no stable off state, and every ramp from 0 V starts it, but held in the off state at full supply and let go it is still off 2 ms later at those corners (doc/startup.md). make signoff on commit 891bc89 signs bridge_fe off (SIGNOFF PASS).

## Area

| Figure | Value |
|---|---|
| bridge_fe.area_um2 | 90,323 um2 |
| fe_amp.area_um2 | 65,230 um2 |
| fe_cref.area_um2 | 10,361 um2 |

bridge_fe meets the stretch row of 100,000 um2 and is 50 % over the plan's budget of 60,000 um2. fe_amp alone is over it, and its resistors set its height (doc/fe_amp.md).

## CI time

`.ci/run` on a fresh clone of commit d6dbf2e, with a copy of ../shared beside it and an empty HOME, took 20 min 24 s of wall time on 8 cores with nothing else running, and 53 min 55 s of user CPU time. User CPU over 2 is 27.0 min, against the budget of 40 minutes on 2 cores. Sign-off of both configurations took 885 s of it (bridge_fe ends SIGNOFF PASS), the tests (682) 169 s, make check-layout 145 s and make check-balance 25 s. The fresh clone of b78f283, before the start-up bench was widened, took 19 min 52 s and 60 min 38 s of user CPU. A machine of 2 cores has not been timed.
