# Domino cells at schematic level (labs 1-3)

Made by `.venv/bin/python -m olkeep.bench.domino --report` (mos_tt, 27 C, 1.2 V; X-card netlists of our CDL with estimated ad/as/pd/ps, no layout parasitics).
Every input vector is precharged then evaluated in one ngspice run per cell; X (and X_N) is checked low at the end of precharge and against the truth table at the end of evaluate.
Load and slews are each cell's lab.yaml values (23.4 fF, 96.6 ps 20-80 % on inputs and clock).
Domino delay: CLK rise -> X rise, worst vector (footless lab2: last input rise -> X rise). Static: the kit neighbour, worst sensitised input arc, on the same bench.

| cell | vectors | truth table | eval delay ps (vector) | precharge ps | kit cell | kit rise/fall ps | eval / kit worst | keeper / pull-down |
|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | 2 | pass | 100.3 (A=1) | 239.7 | sg13g2_buf_1 | 142.2 / 135.4 | 0.71 | 0.15 |
| olk_dom_buf_nk | 2 | pass | 91.6 (A=1) | 235.5 | sg13g2_buf_1 | 142.2 / 135.4 | 0.64 | - |
| olk_dom_and2_k | 4 | pass | 119.6 (A=1 B=1) | 262.2 | sg13g2_and2_1 | 164.5 / 149.2 | 0.73 | 0.23 |
| olk_dom_and2_nk | 4 | pass | 107.6 (A=1 B=1) | 258.0 | sg13g2_and2_1 | 164.5 / 149.2 | 0.65 | - |
| olk_dom_and3_k | 8 | pass | 143.7 (A=1 B=1 C=1) | 282.2 | sg13g2_and3_1 | 198.9 / 159.8 | 0.72 | 0.29 |
| olk_dom_and3_nk | 8 | pass | 126.4 (A=1 B=1 C=1) | 277.9 | sg13g2_and3_1 | 198.9 / 159.8 | 0.64 | - |
| olk_dom_or2_k | 4 | pass | 113.0 (A=1 B=0) | 243.2 | sg13g2_or2_1 | 152.8 / 180.8 | 0.62 | 0.24 |
| olk_dom_or2_nk | 4 | pass | 99.7 (A=1 B=0) | 239.0 | sg13g2_or2_1 | 152.8 / 180.8 | 0.55 | - |
| olk_dom_or4_k | 16 | pass | 123.8 (A=0 B=0 C=1 D=0) | 278.1 | sg13g2_or4_1 | 170.2 / 288.4 | 0.43 | 0.24 |
| olk_dom_or4_nk | 16 | pass | 110.0 (A=0 B=0 C=1 D=0) | 273.9 | sg13g2_or4_1 | 170.2 / 288.4 | 0.38 | - |
| olk_dom_ao22_k | 16 | pass | 137.8 (A1=1 A2=0 B1=1 B2=1) | 317.9 | sg13g2_a22oi_1 | 183.6 / 176.6 | 0.75 | 0.23 |
| olk_dom_ao22_nk | 16 | pass | 124.0 (A1=1 A2=0 B1=1 B2=1) | 313.7 | sg13g2_a22oi_1 | 183.6 / 176.6 | 0.68 | - |
| olk_domfl_and2 | 4 | pass | 127.3 (A=1 B=1) | 211.0 | sg13g2_and2_1 | 164.5 / 149.2 | 0.77 | 0.23 |
| olk_dr_xor2 | 4 | pass | 142.6 (A=1 B=0) | 271.9 | sg13g2_xor2_1 | 235.3 / 172.7 | 0.61 | 0.23 |
| olk_dr_mux2 | 8 | pass | 155.5 (A0=1 A1=1 S=0) | 306.6 | sg13g2_mux2_1 | 175.9 / 199.3 | 0.78 | 0.23 |

Sizing rule: pull-down devices 1.8 um (2 fingers; OR inputs 0.9 um), foot 1.8 um, precharge 0.6 um, output inverter skewed up (P 3.36 um / N 0.6 um; dual-rail 2.24 / 0.6). Keeper: the smallest drawable PMOS (0.30 um, L 0.13), aiming at 10-20 % of the weakest pull-down; the keeper / pull-down column is the measured current ratio with dyn at VDD/2 (mos_tt 27 C). Stacks of 3-4 land above 20 % because the keeper cannot shrink further at L = 0.13.
Hold (mos_ss 125 C, input_noise_mV on every input): tests/test_bench_domino.py checks each cell holds for half its lab.yaml low_clock_period_ns and that each no-keeper twin fails its keeper cell's period (bench.domino.hold_time_ns).
