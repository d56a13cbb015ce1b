# Domino cells at schematic level (labs 1-3)

Made by `.venv/bin/python -m olkeep.bench.domino --report` (mos_tt, 27 C, 1.2 V; X-card netlists of our CDL with estimated ad/as/pd/ps, no layout parasitics).
Every input vector is precharged then evaluated in one ngspice run per cell; X (and X_N) is checked low at the end of precharge and against the truth table at the end of evaluate.
Load and slews are each cell's lab.yaml values (23.4 fF, 96.6 ps 20-80 % on inputs and clock).
Domino delay: CLK rise -> X rise, worst vector (footless lab2: last input rise -> X rise). Static: the kit neighbour, worst sensitised input arc, on the same bench.

| cell | vectors | truth table | eval delay ps (vector) | precharge ps | kit cell | kit rise/fall ps | eval / kit worst | keeper / pull-down |
|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | 2 | pass | 85.8 (A=1) | 313.2 | sg13g2_buf_1 | 142.2 / 135.4 | 0.60 | 0.11 |
| olk_dom_buf_nk | 2 | pass | 79.5 (A=1) | 306.6 | sg13g2_buf_1 | 142.2 / 135.4 | 0.56 | - |
| olk_dom_and2_k | 4 | pass | 118.1 (A=1 B=1) | 298.6 | sg13g2_and2_1 | 164.5 / 149.2 | 0.72 | 0.18 |
| olk_dom_and2_nk | 4 | pass | 105.7 (A=1 B=1) | 291.6 | sg13g2_and2_1 | 164.5 / 149.2 | 0.64 | - |
| olk_dom_and3_k | 8 | pass | 148.7 (A=1 B=1 C=1) | 311.8 | sg13g2_and3_1 | 198.9 / 159.8 | 0.75 | 0.25 |
| olk_dom_and3_nk | 8 | pass | 128.8 (A=1 B=1 C=1) | 304.6 | sg13g2_and3_1 | 198.9 / 159.8 | 0.65 | - |
| olk_dom_or2_k | 4 | pass | 95.1 (A=1 B=0) | 330.7 | sg13g2_or2_1 | 152.8 / 180.8 | 0.53 | 0.11 |
| olk_dom_or2_nk | 4 | pass | 83.6 (A=1 B=0) | 331.4 | sg13g2_or2_1 | 152.8 / 180.8 | 0.46 | - |
| olk_dom_or4_k | 16 | pass | 116.5 (A=0 B=0 C=1 D=0) | 347.2 | sg13g2_or4_1 | 170.2 / 288.4 | 0.40 | 0.12 |
| olk_dom_or4_nk | 16 | pass | 108.1 (A=0 B=0 C=1 D=0) | 340.9 | sg13g2_or4_1 | 170.2 / 288.4 | 0.37 | - |
| olk_dom_ao22_k | 16 | pass | 132.7 (A1=1 A2=0 B1=1 B2=1) | 341.4 | sg13g2_a22oi_1 | 183.6 / 176.6 | 0.72 | 0.18 |
| olk_dom_ao22_nk | 16 | pass | 119.1 (A1=1 A2=0 B1=1 B2=1) | 335.0 | sg13g2_a22oi_1 | 183.6 / 176.6 | 0.65 | - |
| olk_domfl_and2 | 4 | pass | 130.4 (A=1 B=1) | 302.2 | sg13g2_and2_1 | 164.5 / 149.2 | 0.79 | 0.16 |
| olk_dr_xor2 | 4 | pass | 191.1 (A=1 B=0) | 227.7 | sg13g2_xor2_1 | 235.3 / 172.7 | 0.81 | 0.45 |
| olk_dr_mux2 | 8 | pass | 206.8 (A0=1 A1=1 S=0) | 246.8 | sg13g2_mux2_1 | 175.9 / 199.3 | 1.04 | 0.45 |

Sizing: labs 1-2 by the method in labs/lab1/README.md (logical effort, then ngspice sweeps: `python -m olkeep.sizing_method lab1 --write`, reports/sizing_lab1.md); lab 3 by hand (every pull-down and foot 0.9 um, precharge 0.6 um, output P 2.12 / N 0.6 um, one 0.30 um keeper). Lab 1/2 keepers are two 0.30 um PMOS in series. The keeper / pull-down column is the measured current ratio with dyn at VDD/2 (mos_tt 27 C).
Hold (mos_ss 125 C, input_noise_mV on every input): tests/test_bench_domino.py checks each cell holds for half its lab.yaml low_clock_period_ns and that each no-keeper twin fails its keeper cell's period (bench.domino.hold_time_ns).
