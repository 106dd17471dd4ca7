Written by study/startup/mechanism.tcl table from the ngspice logs in ff_cold, ss_cold, tt, ss_hot, ff_hot.

| Corner | Netlist | gmin (S) | Fast ramp, 1.2 ms | Slow ramp, 1.2 ms | Fast ramp starts (ms) | Slow ramp starts (ms) | Op from off | Off released, 1.2 ms | Off released, at 1.2 s (1000 s at 1e-15 S) | Off released starts (ms) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_cold | sch | 1e-12 | 1.9e-04 | 2.1e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| ff_cold | sch | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |
| ff_cold | sch_junctions | 1e-12 | 1.00 | 8.0e-04 | 0.385 | 1.23 | 1.00 | 4.0e-05 | 1.00 | 11 |
| ff_cold | sch_junctions | 1e-15 | 1.00 | 2.8e-04 | 0.415 | 1.34 | 1.00 | 4.0e-08 | 1.00 | 4733 |
| ff_cold | sch_cw | 1e-12 | 1.00 | 1.00 | 0.0196 | 0.902 | 1.00 | 4.0e-05 | 1.00 | 13.1 |
| ff_cold | sch_cw | 1e-15 | 1.00 | 1.00 | 0.0192 | 0.913 | 1.00 | 1.9e-07 | 1.00 | 2130 |
| ff_cold | ext | 1e-12 | 1.00 | 1.00 | 0.00934 | 0.825 | 1.00 | 3.9e-05 | 1.00 | 14.1 |
| ff_cold | ext | 1e-15 | 1.00 | 1.00 | 0.00935 | 0.825 | 1.00 | 4.0e-08 | 1.00 | 6255 |
| ff_cold | ext_nojunctions | 1e-12 | 1.00 | 1.00 | 0.0194 | 0.854 | 1.00 | 3.9e-05 | 1.00 | 14.2 |
| ff_cold | ext_nojunctions | 1e-15 | 1.00 | 1.00 | 0.0195 | 0.882 | 1.00 | 1.8e-07 | 1.00 | 2258 |
| ff_cold | ext_nocw | 1e-12 | 1.00 | 7.9e-04 | 0.337 | 1.19 | 1.00 | 3.9e-05 | 1.00 | 11 |
| ff_cold | ext_nocw | 1e-15 | 1.00 | 2.8e-04 | 0.337 | 1.37 | 1.00 | 4.0e-08 | 1.00 | 4717 |
| ff_cold | ext_bare | 1e-12 | 1.8e-04 | 2.1e-04 | 1.24 | 2.08 | 1.00 | 3.9e-05 | 1.00 | 10.6 |
| ff_cold | ext_bare | 1e-15 | 4.8e-05 | 1.0e-04 | 2.7 | 2.7 | 1.00 | 1.8e-07 | 1.00 | 1609 |
| ff_cold | ext_norw | 1e-12 | 1.00 | 1.00 | 0.00932 | 0.832 | 1.00 | 4.0e-05 | 1.00 | 14.5 |
| ff_cold | ext_norw | 1e-15 | 1.00 | 1.00 | 0.00933 | 0.862 | 1.00 | 4.0e-08 | 1.00 | 6297 |
| ss_cold | sch | 1e-12 | 1.6e-04 | 1.6e-04 | 2.52 | 3.52 | 1.00 | 5.3e-05 | 1.00 | 11.9 |
| ss_cold | sch | 1e-15 | 3.4e-05 | 4.0e-05 | 23.4 | 24.8 | 1.00 | 2.5e-07 | 1.00 | 2041 |
| ss_cold | sch_junctions | 1e-12 | 4.3e-04 | 4.2e-04 | 1.15 | 1.63 | 1.00 | 5.3e-05 | 1.00 | 12.1 |
| ss_cold | sch_junctions | 1e-15 | 8.8e-05 | 2.7e-04 | 2.13 | 3.2 | 1.00 | 5.4e-08 | 1.00 | 6153 |
| ss_cold | sch_cw | 1e-12 | 1.00 | 1.00 | 0.115 | 1.02 | 1.00 | 5.3e-05 | 1.00 | 16 |
| ss_cold | sch_cw | 1e-15 | 1.00 | 1.00 | 0.118 | 1.04 | 1.00 | 2.5e-07 | 1.00 | 2725 |
| ss_cold | ext | 1e-12 | 1.00 | 1.00 | 0.0281 | 0.926 | 1.00 | 5.3e-05 | 1.00 | 16.5 |
| ss_cold | ext | 1e-15 | 1.00 | 1.00 | 0.0371 | 0.783 | 1.00 | 5.4e-08 | 1.00 | 8245 |
| ss_cold | ext_nojunctions | 1e-12 | 1.00 | 1.00 | 0.103 | 1.02 | 1.00 | 5.3e-05 | 1.00 | 16.1 |
| ss_cold | ext_nojunctions | 1e-15 | 1.00 | 1.00 | 0.103 | 0.805 | 1.00 | 2.5e-07 | 1.00 | 2742 |
| ss_cold | ext_nocw | 1e-12 | 4.3e-04 | 4.2e-04 | 1.21 | 1.85 | 1.00 | 5.3e-05 | 1.00 | 11.8 |
| ss_cold | ext_nocw | 1e-15 | 8.7e-05 | 2.7e-04 | 2.02 | 3.27 | 1.00 | 5.4e-08 | 1.00 | 6186 |
| ss_cold | ext_bare | 1e-12 | 1.6e-04 | 1.6e-04 | 3.13 | 2.9 | 1.00 | 5.3e-05 | 1.00 | 11.1 |
| ss_cold | ext_bare | 1e-15 | 3.4e-05 | 4.0e-05 | 23.1 | 24.4 | 1.00 | 2.5e-07 | 1.00 | 2034 |
| ss_cold | ext_norw | 1e-12 | 1.00 | 1.00 | 0.0281 | 0.902 | 1.00 | 5.3e-05 | 1.00 | 16.7 |
| ss_cold | ext_norw | 1e-15 | 1.00 | 1.00 | 0.0282 | 0.956 | 1.00 | 5.3e-08 | 1.00 | 8279 |
| tt | sch | 1e-12 | 1.00 | 1.00 | 0.102 | 0.854 | 1.00 | 4.0e-05 | 1.00 | 6.31 |
| tt | sch | 1e-15 | 1.00 | 1.00 | 0.112 | 0.97 | 1.00 | 1.6e-07 | 1.00 | 247 |
| tt | sch_junctions | 1e-12 | 1.00 | 1.00 | 0.022 | 0.809 | 1.00 | 3.9e-05 | 1.00 | 6.45 |
| tt | sch_junctions | 1e-15 | 1.00 | 1.00 | 0.022 | 0.819 | 1.00 | 2.7e-08 | 1.00 | 280 |
| tt | sch_cw | 1e-12 | 1.00 | 1.00 | 0.00396 | 0.675 | 1.00 | 3.9e-05 | 1.00 | 8.52 |
| tt | sch_cw | 1e-15 | 1.00 | 1.00 | 0.00396 | 0.675 | 1.00 | 1.6e-07 | 1.00 | 220 |
| tt | ext | 1e-12 | 1.00 | 1.00 | 0.00272 | 0.634 | 1.00 | 3.8e-05 | 1.00 | 8.14 |
| tt | ext | 1e-15 | 1.00 | 1.00 | 0.00272 | 0.64 | 1.00 | 2.6e-08 | 1.00 | 403 |
| tt | ext_nojunctions | 1e-12 | 1.00 | 1.00 | 0.00411 | 0.673 | 1.00 | 3.8e-05 | 1.00 | 8.64 |
| tt | ext_nojunctions | 1e-15 | 1.00 | 1.00 | 0.00411 | 0.673 | 1.00 | 1.6e-07 | 1.00 | 317 |
| tt | ext_nocw | 1e-12 | 1.00 | 1.00 | 0.0232 | 0.751 | 1.00 | 3.9e-05 | 1.00 | 6.72 |
| tt | ext_nocw | 1e-15 | 1.00 | 1.00 | 0.0289 | 0.838 | 1.00 | 2.8e-08 | 1.00 | 265 |
| tt | ext_bare | 1e-12 | 1.00 | 1.00 | 0.0917 | 0.813 | 1.00 | 4.0e-05 | 1.00 | 6.31 |
| tt | ext_bare | 1e-15 | 1.00 | 1.00 | 0.114 | 0.976 | 1.00 | 1.6e-07 | 1.00 | 244 |
| tt | ext_norw | 1e-12 | 1.00 | 1.00 | 0.00271 | 0.614 | 1.00 | 3.8e-05 | 1.00 | 9.01 |
| tt | ext_norw | 1e-15 | 1.00 | 1.00 | 0.00271 | 0.601 | 1.00 | 2.6e-08 | 1.00 | 321 |
| ss_hot | sch | 1e-12 | 1.00 | 1.00 | 0.00662 | 0.406 | 1.00 | 0.92 | 1.00 | 1.02 |
| ss_hot | sch | 1e-15 | 1.00 | 1.00 | 0.00662 | 0.322 | 1.00 | 2.7e-04 | 1.00 | 1.4 |
| ss_hot | sch_junctions | 1e-12 | 1.00 | 1.00 | 0.0035 | 0.341 | 1.00 | 1.00 | 1.00 | 0.753 |
| ss_hot | sch_junctions | 1e-15 | 1.00 | 1.00 | 0.0035 | 0.345 | 1.00 | 1.00 | 1.00 | 0.843 |
| ss_hot | sch_cw | 1e-12 | 1.00 | 1.00 | 0.00171 | 0.323 | 1.00 | 0.48 | 1.00 | 1.21 |
| ss_hot | sch_cw | 1e-15 | 1.00 | 1.00 | 0.00171 | 0.323 | 1.00 | 0.46 | 1.00 | 1.22 |
| ss_hot | ext | 1e-12 | 1.00 | 1.00 | 0.000944 | 0.357 | 1.00 | 1.00 | 1.00 | 0.942 |
| ss_hot | ext | 1e-15 | 1.00 | 1.00 | 0.000944 | 0.357 | 1.00 | 1.00 | 1.00 | 1.13 |
| ss_hot | ext_nojunctions | 1e-12 | 1.00 | 1.00 | 0.00176 | 0.324 | 1.00 | 4.7e-04 | 1.00 | 1.38 |
| ss_hot | ext_nojunctions | 1e-15 | 1.00 | 1.00 | 0.00176 | 0.323 | 1.00 | 1.4e-04 | 1.00 | 1.82 |
| ss_hot | ext_nocw | 1e-12 | 1.00 | 1.00 | 0.00351 | 0.36 | 1.00 | 1.00 | 1.00 | 0.475 |
| ss_hot | ext_nocw | 1e-15 | 1.00 | 1.00 | 0.00351 | 0.324 | 1.00 | 1.00 | 1.00 | 0.801 |
| ss_hot | ext_bare | 1e-12 | 1.00 | 1.00 | 0.00662 | 0.394 | 1.00 | 0.92 | 1.00 | 1.02 |
| ss_hot | ext_bare | 1e-15 | 1.00 | 1.00 | 0.00663 | 0.327 | 1.00 | 2.6e-04 | 1.00 | 1.42 |
| ss_hot | ext_norw | 1e-12 | 1.00 | 1.00 | 0.000939 | 0.357 | 1.00 | 1.00 | 1.00 | 0.924 |
| ss_hot | ext_norw | 1e-15 | 1.00 | 1.00 | 0.000939 | 0.357 | 1.00 | 1.00 | 1.00 | 0.926 |
| ff_hot | sch | 1e-12 | 1.00 | 1.00 | 0.00314 | 0.335 | 1.00 | 1.00 | 1.00 | 0.413 |
| ff_hot | sch | 1e-15 | 1.00 | 1.00 | 0.00314 | 0.335 | 1.00 | 1.00 | 1.00 | 0.49 |
| ff_hot | sch_junctions | 1e-12 | 1.00 | 1.00 | 0.00203 | 0.305 | 1.00 | 1.00 | 1.00 | 0.347 |
| ff_hot | sch_junctions | 1e-15 | 1.00 | 1.00 | 0.00203 | 0.338 | 1.00 | 1.00 | 1.00 | 0.389 |
| ff_hot | sch_cw | 1e-12 | 1.00 | 1.00 | 0.00114 | 0.307 | 1.00 | 1.00 | 1.00 | 0.523 |
| ff_hot | sch_cw | 1e-15 | 1.00 | 1.00 | 0.00114 | 0.307 | 1.00 | 1.00 | 1.00 | 0.648 |
| ff_hot | ext | 1e-12 | 1.00 | 1.00 | 0.000922 | 0.34 | 1.00 | 1.00 | 1.00 | 0.348 |
| ff_hot | ext | 1e-15 | 1.00 | 1.00 | 0.000922 | 0.34 | 1.00 | 1.00 | 1.00 | 0.352 |
| ff_hot | ext_nojunctions | 1e-12 | 1.00 | 1.00 | 0.00118 | 0.308 | 1.00 | 1.00 | 1.00 | 0.569 |
| ff_hot | ext_nojunctions | 1e-15 | 1.00 | 1.00 | 0.00118 | 0.307 | 1.00 | 1.00 | 1.00 | 0.631 |
| ff_hot | ext_nocw | 1e-12 | 1.00 | 1.00 | 0.00203 | 0.317 | 1.00 | 1.00 | 1.00 | 0.299 |
| ff_hot | ext_nocw | 1e-15 | 1.00 | 1.00 | 0.00204 | 0.317 | 1.00 | 1.00 | 1.00 | 0.338 |
| ff_hot | ext_bare | 1e-12 | 1.00 | 1.00 | 0.00315 | 0.323 | 1.00 | 1.00 | 1.00 | 0.428 |
| ff_hot | ext_bare | 1e-15 | 1.00 | 1.00 | 0.00315 | 0.323 | 1.00 | 1.00 | 1.00 | 0.396 |
| ff_hot | ext_norw | 1e-12 | 1.00 | 1.00 | 0.00092 | 0.339 | 1.00 | 1.00 | 1.00 | 0.468 |
| ff_hot | ext_norw | 1e-15 | 1.00 | 1.00 | 0.00092 | 0.339 | 1.00 | 1.00 | 1.00 | 0.512 |

| Corner | Netlist | gmin (S) | Into NG (pA) | Out of PG (pA) |
|---|---|---|---|---|
| ff_cold | sch | 1e-12 | 53 | 6.62 |
| ff_cold | sch | 1e-15 | 0.213 | 0.0278 |
| ff_cold | sch_junctions | 1e-12 | 52.8 | 6.6 |
| ff_cold | sch_junctions | 1e-15 | 0.0533 | 0.00777 |
| ff_cold | sch_cw | 1e-12 | 53 | 6.62 |
| ff_cold | sch_cw | 1e-15 | 0.213 | 0.0278 |
| ff_cold | ext | 1e-12 | 52.8 | 6.6 |
| ff_cold | ext | 1e-15 | 0.0533 | 0.00706 |
| ff_cold | ext_nojunctions | 1e-12 | 53 | 6.62 |
| ff_cold | ext_nojunctions | 1e-15 | 0.213 | 0.0273 |
| ff_cold | ext_nocw | 1e-12 | 52.8 | 6.6 |
| ff_cold | ext_nocw | 1e-15 | 0.0533 | 0.00669 |
| ff_cold | ext_bare | 1e-12 | 53 | 6.62 |
| ff_cold | ext_bare | 1e-15 | 0.213 | 0.0268 |
| ff_cold | ext_norw | 1e-12 | 52.8 | 6.6 |
| ff_cold | ext_norw | 1e-15 | 0.0533 | 0.00766 |
| ss_cold | sch | 1e-12 | 53 | 6.62 |
| ss_cold | sch | 1e-15 | 0.213 | 0.0269 |
| ss_cold | sch_junctions | 1e-12 | 52.8 | 6.6 |
| ss_cold | sch_junctions | 1e-15 | 0.0532 | 0.00688 |
| ss_cold | sch_cw | 1e-12 | 53 | 6.62 |
| ss_cold | sch_cw | 1e-15 | 0.213 | 0.0269 |
| ss_cold | ext | 1e-12 | 52.8 | 6.6 |
| ss_cold | ext | 1e-15 | 0.0532 | 0.00636 |
| ss_cold | ext_nojunctions | 1e-12 | 53 | 6.62 |
| ss_cold | ext_nojunctions | 1e-15 | 0.213 | 0.0267 |
| ss_cold | ext_nocw | 1e-12 | 52.8 | 6.6 |
| ss_cold | ext_nocw | 1e-15 | 0.0532 | 0.00597 |
| ss_cold | ext_bare | 1e-12 | 53 | 6.62 |
| ss_cold | ext_bare | 1e-15 | 0.213 | 0.0261 |
| ss_cold | ext_norw | 1e-12 | 52.8 | 6.6 |
| ss_cold | ext_norw | 1e-15 | 0.0532 | 0.00688 |
| tt | sch | 1e-12 | 53 | 6.92 |
| tt | sch | 1e-15 | 0.217 | 0.327 |
| tt | sch_junctions | 1e-12 | 52.8 | 6.9 |
| tt | sch_junctions | 1e-15 | 0.0582 | 0.308 |
| tt | sch_cw | 1e-12 | 53 | 6.92 |
| tt | sch_cw | 1e-15 | 0.217 | 0.327 |
| tt | ext | 1e-12 | 52.8 | 6.9 |
| tt | ext | 1e-15 | 0.0582 | 0.307 |
| tt | ext_nojunctions | 1e-12 | 53 | 6.92 |
| tt | ext_nojunctions | 1e-15 | 0.217 | 0.326 |
| tt | ext_nocw | 1e-12 | 52.8 | 6.9 |
| tt | ext_nocw | 1e-15 | 0.0582 | 0.307 |
| tt | ext_bare | 1e-12 | 53 | 6.92 |
| tt | ext_bare | 1e-15 | 0.217 | 0.326 |
| tt | ext_norw | 1e-12 | 52.8 | 6.9 |
| tt | ext_norw | 1e-15 | 0.0582 | 0.308 |
| ss_hot | sch | 1e-12 | 62.3 | 58 |
| ss_hot | sch | 1e-15 | 9.52 | 51.4 |
| ss_hot | sch_junctions | 1e-12 | 102 | 115 |
| ss_hot | sch_junctions | 1e-15 | 48.9 | 109 |
| ss_hot | sch_cw | 1e-12 | 62.3 | 58 |
| ss_hot | sch_cw | 1e-15 | 9.52 | 51.4 |
| ss_hot | ext | 1e-12 | 102 | 115 |
| ss_hot | ext | 1e-15 | 48.9 | 109 |
| ss_hot | ext_nojunctions | 1e-12 | 62.3 | 58 |
| ss_hot | ext_nojunctions | 1e-15 | 9.52 | 51.4 |
| ss_hot | ext_nocw | 1e-12 | 102 | 115 |
| ss_hot | ext_nocw | 1e-15 | 48.9 | 109 |
| ss_hot | ext_bare | 1e-12 | 62.3 | 58 |
| ss_hot | ext_bare | 1e-15 | 9.52 | 51.4 |
| ss_hot | ext_norw | 1e-12 | 102 | 115 |
| ss_hot | ext_norw | 1e-15 | 48.9 | 109 |
| ff_hot | sch | 1e-12 | 99.4 | 139 |
| ff_hot | sch | 1e-15 | 46.6 | 132 |
| ff_hot | sch_junctions | 1e-12 | 139 | 196 |
| ff_hot | sch_junctions | 1e-15 | 86 | 189 |
| ff_hot | sch_cw | 1e-12 | 99.4 | 139 |
| ff_hot | sch_cw | 1e-15 | 46.6 | 132 |
| ff_hot | ext | 1e-12 | 139 | 196 |
| ff_hot | ext | 1e-15 | 86 | 189 |
| ff_hot | ext_nojunctions | 1e-12 | 99.4 | 139 |
| ff_hot | ext_nojunctions | 1e-15 | 46.6 | 132 |
| ff_hot | ext_nocw | 1e-12 | 139 | 196 |
| ff_hot | ext_nocw | 1e-15 | 86 | 189 |
| ff_hot | ext_bare | 1e-12 | 99.4 | 139 |
| ff_hot | ext_bare | 1e-15 | 46.6 | 132 |
| ff_hot | ext_norw | 1e-12 | 139 | 196 |
| ff_hot | ext_norw | 1e-15 | 86 | 189 |

| Corner | Capacitor | fF | Fast ramp, 1.2 ms | Slow ramp, 1.2 ms |
|---|---|---|---|---|
| ff_cold | NG to PG | 27.8 | 1.00 | 1.00 |
| ff_cold | NG to PT | 20.9 | 1.00 | 2.9e-04 |
| ff_cold | NG to S2 | 37.7 | 1.00 | 4.2e-03 |
| ff_cold | NG to VSS | 93.3 | 1.3e-04 | 1.4e-04 |
| ff_cold | OUTN to PG | 3.0 | 2.5e-04 | 2.1e-04 |
| ff_cold | OUTP to PG | 3.0 | 2.5e-04 | 2.1e-04 |
| ff_cold | PG to PT | 18.1 | 2.1e-04 | 2.1e-04 |
| ff_cold | PG to S2 | 26.4 | 1.6e-04 | 2.2e-04 |
| ff_cold | PG to VDD | 15.3 | 1.6e-04 | 2.2e-04 |
| ff_cold | PG to VSS | 31.9 | 1.00 | 1.00 |
| ss_cold | NG to PG | 27.8 | 0.01 | 2.9e-04 |
| ss_cold | NG to PT | 20.9 | 1.9e-04 | 2.6e-04 |
| ss_cold | NG to S2 | 37.7 | 3.7e-04 | 4.1e-04 |
| ss_cold | NG to VSS | 93.3 | 1.2e-04 | 1.0e-04 |
| ss_cold | OUTN to PG | 3.0 | 1.6e-04 | 1.6e-04 |
| ss_cold | OUTP to PG | 3.0 | 1.6e-04 | 1.6e-04 |
| ss_cold | PG to PT | 18.1 | 1.6e-04 | 1.6e-04 |
| ss_cold | PG to S2 | 26.4 | 1.6e-04 | 1.7e-04 |
| ss_cold | PG to VDD | 15.3 | 1.6e-04 | 1.7e-04 |
| ss_cold | PG to VSS | 31.9 | 2.9e-04 | 1.5e-04 |
| tt | NG to PG | 27.8 | 1.00 | 1.00 |
| tt | NG to PT | 20.9 | 1.00 | 1.00 |
| tt | NG to S2 | 37.7 | 1.00 | 1.00 |
| tt | NG to VSS | 93.3 | 1.00 | 1.00 |
| tt | OUTN to PG | 3.0 | 1.00 | 1.00 |
| tt | OUTP to PG | 3.0 | 1.00 | 1.00 |
| tt | PG to PT | 18.1 | 1.00 | 1.00 |
| tt | PG to S2 | 26.4 | 1.00 | 1.00 |
| tt | PG to VDD | 15.3 | 1.00 | 1.00 |
| tt | PG to VSS | 31.9 | 1.00 | 1.00 |
| ss_hot | NG to PG | 27.8 | 1.00 | 1.00 |
| ss_hot | NG to PT | 20.9 | 1.00 | 1.00 |
| ss_hot | NG to S2 | 37.7 | 1.00 | 1.00 |
| ss_hot | NG to VSS | 93.3 | 1.00 | 1.00 |
| ss_hot | OUTN to PG | 3.0 | 1.00 | 1.00 |
| ss_hot | OUTP to PG | 3.0 | 1.00 | 1.00 |
| ss_hot | PG to PT | 18.1 | 1.00 | 1.00 |
| ss_hot | PG to S2 | 26.4 | 1.00 | 1.00 |
| ss_hot | PG to VDD | 15.3 | 1.00 | 1.00 |
| ss_hot | PG to VSS | 31.9 | 1.00 | 1.00 |
| ff_hot | NG to PG | 27.8 | 1.00 | 1.00 |
| ff_hot | NG to PT | 20.9 | 1.00 | 1.00 |
| ff_hot | NG to S2 | 37.7 | 1.00 | 1.00 |
| ff_hot | NG to VSS | 93.3 | 1.00 | 1.00 |
| ff_hot | OUTN to PG | 3.0 | 1.00 | 1.00 |
| ff_hot | OUTP to PG | 3.0 | 1.00 | 1.00 |
| ff_hot | PG to PT | 18.1 | 1.00 | 1.00 |
| ff_hot | PG to S2 | 26.4 | 1.00 | 1.00 |
| ff_hot | PG to VDD | 15.3 | 1.00 | 1.00 |
| ff_hot | PG to VSS | 31.9 | 1.00 | 1.00 |
