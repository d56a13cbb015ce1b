# Domino cells at schematic level (labs 1-3)

Made by `.venv/bin/python -m olkeep.bench.domino --report` (mos_tt, 27 C, 1.2 V; X-card netlists of our CDL with estimated ad/as/pd/ps, no layout parasitics).
Every input vector is precharged then evaluated in one ngspice run per cell; X (and X_N) is checked low at the end of precharge and against the truth table at the end of evaluate.
Load and slews are each cell's lab.yaml values (23.4 fF, 96.6 ps 20-80 % on inputs and clock).
Domino delay: CLK rise -> X rise, worst vector (footless lab2: last input rise -> X rise). Static: the kit neighbour, worst sensitised input arc, on the same bench.

| cell | vectors | truth table | eval delay ps (vector) | precharge ps | kit cell | kit rise/fall ps | eval / kit worst | keeper / pull-down |
|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | 2 | pass | 92.0 (A=1) | 284.3 | sg13g2_buf_1 | 142.2 / 135.4 | 0.65 | 0.11 |
| olk_dom_buf_nk | 2 | pass | 91.9 (A=1) | 270.6 | sg13g2_buf_1 | 142.2 / 135.4 | 0.65 | - |
| olk_dom_and2_k | 4 | pass | 117.3 (A=1 B=1) | 299.5 | sg13g2_and2_1 | 164.5 / 149.2 | 0.71 | 0.18 |
| olk_dom_and2_nk | 4 | pass | 137.7 (A=1 B=1) | 207.2 | sg13g2_and2_1 | 164.5 / 149.2 | 0.84 | - |
| olk_dom_and3_k | 8 | pass | 183.3 (A=1 B=1 C=1) | 277.5 | sg13g2_and3_1 | 198.9 / 159.8 | 0.92 | 0.30 |
| olk_dom_and3_nk | 8 | pass | 162.3 (A=1 B=1 C=1) | 217.4 | sg13g2_and3_1 | 198.9 / 159.8 | 0.82 | - |
| olk_dom_or2_k | 4 | pass | 137.2 (A=1 B=0) | 217.7 | sg13g2_or2_1 | 152.8 / 180.8 | 0.76 | 0.16 |
| olk_dom_or2_nk | 4 | pass | 124.7 (A=1 B=0) | 212.8 | sg13g2_or2_1 | 152.8 / 180.8 | 0.69 | - |
| olk_dom_or4_k | 16 | pass | 151.7 (A=0 B=0 C=1 D=0) | 252.6 | sg13g2_or4_1 | 170.2 / 288.4 | 0.53 | 0.16 |
| olk_dom_or4_nk | 16 | pass | 138.8 (A=0 B=0 C=1 D=0) | 247.8 | sg13g2_or4_1 | 170.2 / 288.4 | 0.48 | - |
| olk_dom_ao22_k | 16 | pass | 177.6 (A1=1 A2=0 B1=1 B2=1) | 242.8 | sg13g2_a22oi_1 | 183.6 / 176.6 | 0.97 | 0.23 |
| olk_dom_ao22_nk | 16 | pass | 156.9 (A1=1 A2=0 B1=1 B2=1) | 237.9 | sg13g2_a22oi_1 | 183.6 / 176.6 | 0.85 | - |
| olk_domfl_and2 | 4 | pass | 139.7 (A=1 B=1) | 188.7 | sg13g2_and2_1 | 164.5 / 149.2 | 0.85 | 0.15 |
| olk_dr_xor2 | 4 | pass | 191.1 (A=1 B=0) | 227.7 | sg13g2_xor2_1 | 235.3 / 172.7 | 0.81 | 0.45 |
| olk_dr_mux2 | 8 | pass | 206.8 (A0=1 A1=1 S=0) | 246.8 | sg13g2_mux2_1 | 175.9 / 199.3 | 1.04 | 0.45 |

Sizing: labs 1-2 start from the hand sheet (every pull-down device and the foot 0.9 um, one finger; precharge 0.6 um; output inverter P 2.12 um in 2 fingers / N 0.6 um); the method in labs/lab1/README.md (`python -m olkeep.sizing_method lab1 --apply`, reports/sizing_lab1.md) widens the foot and output PMOS of buf_k, buf_nk and and2_k and narrows precharge and output NMOS to 0.45 um in buf_k, buf_nk, and2_k and and3_k; lab 3 by hand (every pull-down and foot 0.9 um, precharge 0.6 um, output P 2.12 / N 0.6 um, one 0.30 um keeper). Lab 1/2 keepers are two 0.30 um PMOS in series (L is fixed at 0.13 um). The keeper / pull-down column is the measured current ratio with dyn at VDD/2 (mos_tt 27 C).
Hold (mos_ss 125 C, input_noise_mV on every input): tests/test_bench_domino.py checks each cell holds for half its lab.yaml low_clock_period_ns and that each no-keeper twin fails its keeper cell's period (bench.domino.hold_time_ns).
