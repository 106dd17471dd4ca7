Written by study/startup/mechanism.tcl table from the ngspice logs in tt, ff_cold.

| Corner | Netlist | gmin (S) | Fast ramp, 1.2 ms | Slow ramp, 1.2 ms | Fast ramp starts (ms) | Slow ramp starts (ms) | Op from off | Off released, 1.2 ms | Off released, at 1.2 s (1000 s at 1e-15 S) | Off released starts (ms) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | sch | 1e-12 | 1.00 | 1.9e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| tt | sch | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 2.1e-07 | none |
| tt | sch_junctions | 1e-12 | 1.00 | 1.9e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| tt | sch_junctions | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |
| tt | sch_cw | 1e-12 | 1.00 | 1.9e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| tt | sch_cw | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |
| tt | ext | 1e-12 | 1.00 | 1.00 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| tt | ext | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |
| tt | ext_nojunctions | 1e-12 | 1.00 | 1.9e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| tt | ext_nojunctions | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |
| tt | ext_nocw | 1e-12 | 1.00 | 1.9e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| tt | ext_nocw | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |
| tt | ext_bare | 1e-12 | 1.00 | 1.9e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| tt | ext_bare | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |
| tt | ext_norw | 1e-12 | 1.00 | 1.9e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| tt | ext_norw | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |
| ff_cold | sch | 1e-12 | 1.00 | 1.9e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| ff_cold | sch | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 2.1e-07 | none |
| ff_cold | sch_junctions | 1e-12 | 1.00 | 1.9e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| ff_cold | sch_junctions | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |
| ff_cold | sch_cw | 1e-12 | 1.00 | 1.9e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| ff_cold | sch_cw | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |
| ff_cold | ext | 1e-12 | 1.00 | 1.00 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| ff_cold | ext | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |
| ff_cold | ext_nojunctions | 1e-12 | 1.00 | 1.9e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| ff_cold | ext_nojunctions | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |
| ff_cold | ext_nocw | 1e-12 | 1.00 | 1.9e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| ff_cold | ext_nocw | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |
| ff_cold | ext_bare | 1e-12 | 1.00 | 1.9e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| ff_cold | ext_bare | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |
| ff_cold | ext_norw | 1e-12 | 1.00 | 1.9e-04 | 1.49 | 1.97 | 1.00 | 4.0e-05 | 1.00 | 10.1 |
| ff_cold | ext_norw | 1e-15 | 4.8e-05 | 1.0e-04 | 2.82 | 3.57 | 1.00 | 1.9e-07 | 1.00 | 1630 |

| Corner | Netlist | gmin (S) | Into NG (pA) | Out of PG (pA) |
|---|---|---|---|---|
| tt | sch | 1e-12 | 53 | 6.62 |
| tt | sch | 1e-15 | 0.213 | 0.0278 |
| tt | sch_junctions | 1e-12 | 53 | 6.62 |
| tt | sch_junctions | 1e-15 | 0.213 | 0.0278 |
| tt | sch_cw | 1e-12 | 53 | 6.62 |
| tt | sch_cw | 1e-15 | 0.213 | 0.0278 |
| tt | ext | 1e-12 | 53 | 6.62 |
| tt | ext | 1e-15 | 0.213 | 0.0278 |
| tt | ext_nojunctions | 1e-12 | 53 | 6.62 |
| tt | ext_nojunctions | 1e-15 | 0.213 | 0.0278 |
| tt | ext_nocw | 1e-12 | 53 | 6.62 |
| tt | ext_nocw | 1e-15 | 0.213 | 0.0278 |
| tt | ext_bare | 1e-12 | 53 | 6.62 |
| tt | ext_bare | 1e-15 | 0.213 | 0.0278 |
| tt | ext_norw | 1e-12 | 53 | 6.62 |
| tt | ext_norw | 1e-15 | 0.213 | 0.0278 |
| ff_cold | sch | 1e-12 | 53 | 6.62 |
| ff_cold | sch | 1e-15 | 0.213 | 0.0278 |
| ff_cold | sch_junctions | 1e-12 | 53 | 6.62 |
| ff_cold | sch_junctions | 1e-15 | 0.213 | 0.0278 |
| ff_cold | sch_cw | 1e-12 | 53 | 6.62 |
| ff_cold | sch_cw | 1e-15 | 0.213 | 0.0278 |
| ff_cold | ext | 1e-12 | 53 | 6.62 |
| ff_cold | ext | 1e-15 | 0.213 | 0.0278 |
| ff_cold | ext_nojunctions | 1e-12 | 53 | 6.62 |
| ff_cold | ext_nojunctions | 1e-15 | 0.213 | 0.0278 |
| ff_cold | ext_nocw | 1e-12 | 53 | 6.62 |
| ff_cold | ext_nocw | 1e-15 | 0.213 | 0.0278 |
| ff_cold | ext_bare | 1e-12 | 53 | 6.62 |
| ff_cold | ext_bare | 1e-15 | 0.213 | 0.0278 |
| ff_cold | ext_norw | 1e-12 | 53 | 6.62 |
| ff_cold | ext_norw | 1e-15 | 0.213 | 0.0278 |

| Corner | Capacitor | fF | Fast ramp, 1.2 ms | Slow ramp, 1.2 ms |
|---|---|---|---|---|
| tt | NG to PG | 27.8 | 1.00 | 1.00 |
| tt | PG to VSS | 31.9 | 1.3e-04 | 1.4e-04 |
| ff_cold | NG to PG | 27.8 | 1.00 | 1.00 |
| ff_cold | PG to VSS | 31.9 | 1.3e-04 | 1.4e-04 |
