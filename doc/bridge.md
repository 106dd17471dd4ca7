# Bridge hand analysis

The hand analysis (`design/hand.tcl`) gives the bridge response G = (V(SENSE) - V(REF))/V(EXC) and the hand value that the imbalance rows compare with. Rb and Cref are evaluated at each corner from the kit's model files under `$PDK_ROOT/sky130A/libs.tech/combined/continuous`, taken at corner_factor 1 with no Monte Carlo. One res_high_po_1p41 segment (w 1.41 um, l 33.3 um) follows the kit's res_high_po subcircuit, with its head resistance, sheet resistance, poly CD shift and body temperature coefficients (tnom 30 C). One cap_mim_m3_1 unit (11.03 um square) follows the kit's area capacitance and edge term. A missing model file, or a value that cannot be found or read, stops the analysis with the file and the value named.

G is solved exactly from the nodal equations of SENSE and REF, with the sensor at Cref(1 + d)/nr plus sense_extra. Each amplifier input is modelled as cin_cm in common mode and cin_dm in differential mode (0.25 pF and 1.39 pF in the design file). The hand value of the imbalance rows is Vexc*G(d)*10*4 as a signed phasor at d = +1 % and -1 %, and the phase step is arg(V+/V-) mapped into 0 to 360 degrees.

## At the corners

Rb is 20 segments and Cref is 40 units, and x = 2*pi*f*Rb*Cref at 100 kHz. The hand values are output phasors in mV peak.

| Corner | Segment (Ohm) | Unit (fF) | Rb (kOhm) | Cref (pF) | x | +1 % (mV) | +1 % (deg) | -1 % (mV) | -1 % (deg) | Phase step (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7947.1 | 249.98 | 158.94 | 9.999 | 0.9986 | 18.340 | 175.39 | 18.523 | -4.08 | 179.47 |
| ss_hot | 9511.1 | 283.49 | 190.22 | 11.340 | 1.3553 | 17.319 | 158.89 | 17.540 | -20.61 | 179.50 |
| ff_cold | 6642.3 | 218.72 | 132.85 | 8.749 | 0.7303 | 17.765 | -167.41 | 17.892 | 13.10 | 179.49 |
| ff_hot | 7239.5 | 218.72 | 144.79 | 8.749 | 0.7959 | 18.037 | -172.25 | 18.179 | 8.27 | 179.48 |
| ss_cold | 8725.8 | 283.49 | 174.52 | 11.340 | 1.2434 | 17.806 | 163.56 | 18.020 | -15.92 | 179.49 |

The segment and unit values match ngspice runs of one kit device at each corner to the digits shown (`doc/leaf_values.sp` at tt and `tests/cases/hand/leaf_CORNER.sp` at the other four). The output's phase follows x from corner to corner, while the phase step stays within 0.53 degree of 180. The +1 % and -1 % magnitudes differ by about 1 % because each single d carries a second-order term. At tt the exact G is 0.50 % below the first-order form -d*j*xr/((1 + j*xcm)(1 + j*xdm)) at +1 % and 0.50 % above it at -1 % (0.63 % at ss_hot, 0.36 % at ff_cold), so the odd part of the pair follows the corrected formula of the design review's case 3.

## Response against d and nr

`tclsh design/bridge_report.tcl` prints the table above, writes it and the sweep data under `build/hand/`, and runs gnuplot on `doc/bridge.gp`. Both figures below come from that run.

![|G| and phase of G against d at nr = 1](bridge_d.png)

Over d from -10 % to +10 % the magnitude grows close to linearly with the size of d, about 10 % more at -10 % than at +10 % from the second-order term, and the phase is flat on each side of the null with a step of 180 degrees at d = 0 at every corner.

![|G| and phase of G against nr at d = 0 and d = +1 %](bridge_nr.png)

With nr other than 1 the sensor still scales as Cref/nr, but the amplifier's input capacitance on SENSE does not. At the null vS = vR, so each input carries Ccm alone, and the null moves to d = (1 - nr)*Ccm/Cref. At tt that is -2.5 % at nr = 2 and +1.25 % at nr = 0.5, and the d = +1 % curve passes through its null near nr = 0.6. Only nr = 1 keeps the null at d = 0, so a design file with another ratio must move Cref or sense_extra to bring the null back.

## Tests

`tests/hand.test` holds the segment and unit values to the ngspice runs above within 0.1 %, G at x = 1 with no input capacitance to the values worked out in its comments, the nulls at nr = 1 and nr = 2, and the phase step for pairs that straddle 180 degrees. It also runs an ngspice .ac analysis of the ideal bridge at tt with the input capacitance as Ccm to ground on each side and (Cdm - Ccm)/2 between SENSE and REF. The hand G agrees with it to the digits ngspice prints.

| d | Hand abs(G) | ngspice abs(G) | Hand phase (deg) | ngspice phase (deg) |
|---|---|---|---|---|
| +1 % | 4.58492e-3 | 4.58492e-3 | 175.391 | 175.391 |
| -1 % | 4.63074e-3 | 4.63074e-3 | -4.080 | -4.080 |

Missing, removed, doubled and garbled values in copies of the model files each fail with the file and the value named.
