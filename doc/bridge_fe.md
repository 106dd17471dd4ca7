# Front-end layout

bridge_fe is laid out by `layout/bridge_fe.tcl` from three primitives on fe_amp's axis: the ratio array of the arms (fe_bridge_arms, 20 segments an arm, 1:1) on top, Cref (fe_cref, 40 MiM units in 8 rows of 5 inside a ring of dummy units) under it, and fe_amp at the bottom.

![bridge_fe as KLayout draws the GDS that Magic writes (make pictures)](bridge_fe.png)

The arms' chains start at the two ends of the row, and the two start pieces are joined in metal3 over the array, so EXC feeds both arms from one point on the axis, where it rises to its pin on the top edge. REF and SENSE end near the two ends of the row, one column apart from mirror places. Each leaves its piece straight down into a lane, runs out to the line of INN or INP and follows it down in metal4 from the top edge to fe_amp's input. The SENSE pin is on the top edge, and REF runs up to the top edge as well, so the two runs match. No wire crosses REF or SENSE but the VSS taps of the arms and of Cref, which cross their metal4 in metal3. Cref's top plates join REF in metal5 at the right end of their lowest row, with a step up between the rows so the stub clears the dummy units, and SENSE has the mirror image of that stub outside Cref. OUTP and OUTN are pinned at the bottom edge and VDD and VSS on fe_amp's rails, which run the whole height.

## Sign-off on the extraction

signoff/bridge_fe.toml gives fe_amp, bridge_fe and fe_cref their layouts with parasitics = "rc". All three are clean in both DRC decks and pass LVS. The extracted column is from `signoff run signoff/bridge_fe.toml` on commit 84d6fb9, and the schematic column from `signoff run --only spec` on a copy of the same tree with the three layouts taken out of the configuration.

| Row | Limit | Schematic, worst | Extracted, worst |
|---|---|---|---|
| preamp_gain | 9 to 11 V/V | 9.66 at ss_cold | 9.55 at ss_cold |
| noise | at most 30 nV/rtHz | 14.34 at ss_hot | 14.48 at ss_hot |
| supply_current | at most 300 uA | 243.3 at ff_hot | 239.3 at ff_hot |
| offset | within 5 mV, 3 sigma of 40 | 2.33 at tt | 2.82 at tt |
| bandwidth | at least 1 MHz | 1.27 at ss_hot | 1.04 at ss_hot |
| imbalance | at most 20 % | 3.75 at ss_cold | 11.86 at ss_cold |
| phase_flip | 170 to 190 deg | 179.47 at tt | 181.95 at ss_hot |
| startup | 0.9 to 1.1 | 1.00 | 1.00 |
| imbalance_offset | at most 20 % | 11.15 at ss_cold | 17.89 at ss_cold |
| resolution_excess (own, binding) | at most 1.10 | 1.078 at ss_hot | 1.085 at ss_hot |
| psrr (stretch) | at least 50 dB, 40 samples | 63.0 | 57.8 |
| area (stretch) | at most 100,000 um2 | not laid out | 90,323 um2 |
| imbalance_mismatch (stretch) | at most 20 %, 40 samples | 33.2 (missed) | 42.4 (missed) |
| phase_flip_pad (stretch) | 170 to 190 deg | 359.56 at ss_hot (missed) | 359.38 at ff_cold (missed) |

Every binding row is met at the five corners on the extraction, and the run ends SIGNOFF OPEN on the one open fault below. The whole run took 30.4 min of user CPU time on 8 cores.

The imbalance error on the extraction is no longer the same at +1 % and -1 %: at tt it is 2.2 % and 7.9 %, at ss_cold 6.9 % and 11.9 %. The outputs at the two values of d differ by 0.6 to 0.9 mV, and the phase step is 181.3 to 182.0 degrees, so a small output remains at the null. The null itself has moved by 0.01 to 0.03 % of Cref (next section), within the plan's 0.04 % budget for the null shift. The extracted arms' strap and contact resistance is the likeliest cause; it has not been traced further.

## Cref and the null

The imbalance bench sizes the off-chip sensor from a probe of fe_cref, extracted with its own top-plate wiring, at the run's corner (cref_pf), and prints the sensor capacitance at the null (null_pf).

| Corner | cref_pf | null_pf |
|---|---|---|
| tt | 10.108 | 10.106 |
| ss_hot | 11.448 | 11.447 |
| ff_cold | 8.858 | 8.855 |
| ff_hot | 8.858 | 8.855 |
| ss_cold | 11.448 | 11.446 |

Cref's own wiring is 108.8 fF, 1.09 % of the kit units at tt. The null lies within 0.03 % of the probed Cref at every corner.

## REF and SENSE balance

`make check-balance` extracts bridge_fe and fe_cref with signoff and runs `check/balance.tcl`: every wiring capacitance off REF, less Cref's own wiring, against every one off SENSE. On commit 84d6fb9 REF carries 257.4 fF, of which 108.8 fF is Cref's own, and SENSE 147.9 fF, so REF less Cref's own is 0.70 fF over SENSE, within the 2 fF limit. A first floorplan whose SENSE stub stopped outside Cref while REF's ran into it measured 4.3 fF, which is why the stubs are now mirror images.

## Resolution

The resolution bench gives, on the extraction:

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

gain_resistor_halved and tail_mirror_quarter are caught on the extraction (preamp_gain and noise). startup_removed is not: with MS1, MS2 and RS removed from both the netlist and the layout, the extracted reference still starts after both ramps at all five corners, and at ff_cold an operating point started from the off state also ends on. The extraction adds each finger's junctions and overlaps, which the schematic left out, and they leave the off state unstable. The fault stays open in signoff/pending; the start-up circuit is kept, since a slower ramp or less leakage than the benches model could still leave the reference off.

## Area

| Figure | Value |
|---|---|
| bridge_fe.area_um2 | 90,323 um2 |
| fe_amp.area_um2 | 65,230 um2 |
| fe_cref.area_um2 | 10,361 um2 |

bridge_fe meets the stretch row of 100,000 um2 and is 50 % over the plan's budget of 60,000 um2. fe_amp alone is over it, and its resistors set its height (doc/fe_amp.md).

## CI time

`.ci/run` on a fresh clone of commit a931e05, with a copy of ../shared beside it, took 18 min 0 s of wall time on 8 cores with nothing else running, and 50 min 42 s of user CPU time. User CPU over 2 is 25.3 min, against the budget of 40 minutes on 2 cores. Sign-off of both configurations took 709 s of it, the tests 190 s, make check-layout 163 s and make check-balance 18 s. A machine of 2 cores has not been timed.
