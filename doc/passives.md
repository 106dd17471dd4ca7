# Passive primitives from the one-port admittance

The two passive primitives of the bridge are characterised as the thesis on high-Q passives and an integrated bridge resonator characterises its capacitors (section 3.2.2). One terminal is driven, the other is grounded, and Y11 = I/V gives C = Im(Y11)/(2*pi*f), series R = Re(1/Y11) and Q = -Im(1/Y11)/Re(1/Y11). The reduction is `check/y11.tcl`. A series R of zero or less is a failed measure, and C is taken from Im(Y11) alone, so it never depends on R.

Both primitives are extracted with `parasitics = "rc"`, so signoff's netlists carry the wire resistance of straps, vias and links as well as their capacitance. Magic's RC extraction works on both cells, so no 'tool:' row was needed for it.

## At 100 kHz over corners

These are the rows of `signoff/primitives.limits.toml`, from the benches mimchar, mimq and reschar (decks written by `bench/write.tcl`, figures by `bench/post.tcl`) in `signoff run signoff/primitives.toml`. The two res_21 rows are the project's own, in `signoff/primitives.toml` with the same limits, from the bench reschar_21 on the 2:1 test array res_ratio_21, so that ratio_error is also measured where nr is not 1. Each comparison is against the kit devices of the same count and size in the same deck.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| mim_capacitance (c_error) | at most 2 % | 1.088 % | 0.9596 % | 1.244 % |
| mim_q (stretch) | none | 209130 | 184360 | 239080 |
| mim_series_r (stretch) | none | 0.753 Ohm | 0.754 Ohm | 0.752 Ohm |
<<<<<<< HEAD
| res_resistance (r_error) | at most 2 % | 0.2268 % | 0.188 % | 0.2725 % |
| res_ratio (ratio_error) | at most 0.1 % | 0.00397 % | 0.00314 % | 0.004881 % |

The MiM array is driven at its top plate with the bottom plates and the shield grounded, as the bridge uses it. The remaining C error is wiring capacitance of the top-plate interconnect to the grounded bottom plates (about 0.11 pF). A first layout joined the top plates in metal4 over the whole MiM contact and read 4.4 to 5.7 %, because Magic counts metal4 over a MiM as metal4-to-metal3 capacitance. The top plates are now contacted through a 1 um MiM contact, a small metal4 pad and a via4 beside it, and joined in metal5.

The ratio array's arms are measured with their straps and links, so a difference in wiring resistance between the arms shows in ratio_error (second review, case 2). The Rb arm is 159.30 kOhm at tt against 158.94 kOhm for 20 kit segments. Every joint of a segment head to its track is a via1 of two cuts.
=======
| res_resistance (r_error) | at most 2 % | 0.2839 % | 0.2357 % | 0.3408 % |
| res_ratio (ratio_error) | at most 0.1 % | 0.003972 % | 0.003145 % | 0.004881 % |
| res_21_resistance (r_error) | at most 2 % | 0.3159 % | 0.2639 % | 0.3779 % |
| res_21_ratio (ratio_error) | at most 0.1 % | 0.02057 % | 0.01727 % | 0.02454 % |

The MiM array is driven at its top plate with the bottom plates and the shield grounded, as the bridge uses it. The remaining C error is wiring capacitance of the top-plate interconnect to the grounded bottom plates (about 0.11 pF). A first layout joined the top plates in metal4 over the whole MiM contact and read 4.4 to 5.7 %, because Magic counts metal4 over a MiM as metal4-to-metal3 capacitance. The top plates are now contacted through a 1 um MiM contact, a small metal4 pad and a via4 beside it, and joined in metal5.

The ratio array's arms are measured with their straps and links, so a difference in wiring resistance between the arms shows in ratio_error (second review, case 2). The Rb arm is 159.39 kOhm at tt against 158.94 kOhm for 20 kit segments. In res_ratio_21 (four units, so arms of 4 and 8 segments) the Rb arm is 31.89 kOhm at tt against 31.79 kOhm for four kit segments.
>>>>>>> 1482ee63e87ee6c999a871d8f73c05db85ca8ae1

## From 10 kHz to 1 GHz

`make passives-report` (outside CI; it needs gnuplot) extracts both cells with `signoff extract`, sweeps them at tt and 27 C in ngspice with the kit's models and plots the figures below. The runs of 2026-12-21 made both plots.

![mim_array C, series R and Q against frequency](passives_mim.png)

The MiM array's C stays at 10.108 pF up to 100 MHz and falls to 10.084 pF at 1 GHz, where its 0.75 Ohm series R starts to matter. Q falls as 1/f, from 2.1e5 at 100 kHz to 21 at 1 GHz. The kit unit is a bare capacitor, so only the extracted array has a series R and a Q.

![res_ratio Rb arm C, series R and Q against frequency](passives_res.png)

The arms are distributed RC lines. Their series R holds at about 159 kOhm to a few MHz, and the extracted arms roll off about a factor of 1.5 earlier than the kit segments, since the links and the metal2 tracks add about 17 fF to each arm. At 100 kHz the equivalent parallel C seen at REF is 52.4 fF and at SENSE 54.2 fF. That 1.8 fF difference is close to the plan's 2 fF budget for the REF and SENSE parasitic difference, so the front-end layout must route the two midpoints with less difference than the array alone has.

## Tests

`tests/y11.test` holds the reduction to a series R-C of 1 kOhm and 1 pF at 1 MHz (Q = 159.15 within 1 %, and a 2 % change of R is outside that), a 1 MOhm leak across 1 pF (series R 24.70 kOhm, Q 6.283), an inductive admittance (reported as inductive, with its L), a series R of zero and below (failed measures), and missing, garbled and doubled values in an ngspice log. It also holds reschar's reduction of a 2:1 run against hand values (admittances of 3-4-5 form, so the arms are 16 kOhm and 32.16 kOhm exactly), with the B arm 0.5 % above and below twice the A arm, and the 2:1 deck's instances, nr and kit segment counts.
