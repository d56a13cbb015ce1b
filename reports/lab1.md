# lab1 on the extracted bench

Regenerate: `make lab1-report` (= `.venv/bin/python -m olkeep.bench.extracted --report lab1`).
Extraction: klayout-pex 2.5D, `--pdk ihp-sg13g2`, RC unless kpex's check fails (then CC; column `pex`).
Bench (olkeep/bench/extracted.py): inputs and clock through the kit's sg13g2_inv_1 from 96.6 ps (20-80) ramps, 23.4 fF on X. Delay: CLK pin 50 % -> X 50 %, worst minimal evaluating vector; precharge CLK fall -> X fall. Energy per 2 ns cycle from the cell's VDD (load included): output staying low / switching; leakage in precharge. Hold: CLK high, inputs at input_noise_mV DC, margin = dyn - VM of the output inverter (measured at the corner) at half the low-clock period. Setup: inputs reach 50 % setup_ps (measured at the pins) before CLK; evaluate must happen, and a late-falling input must not discharge dyn (margin = min dyn - VM). Kit cells: worst sensitised arc (rise / fall), energy of one input toggle cycle.

| cell | netlist | pex | eval ps tt27 | pre ps | E low fJ | E sw fJ | leak nW | hold mV ss125 (window ns) | setup mV ff-40 (arrival ps) | eval ps tt150 | hold mV ss150 | setup mV ff150 | fails |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | extracted | RC | 134.0 | 203.8 | 0.19 | 60.2 | 3.04 | 552 (10000) | 527 (49/49) | 137.6 | 547 | 497 |  |
| olk_dom_buf_nk | extracted | RC | 116.0 | 197.4 | 0.27 | 54.8 | 5.13 | 41 (850) | 520 (50/49) | 121.4 | -173 | 489 |  |
| olk_dom_and2_k | extracted | RC | 165.9 | 216.0 | 0.04 | 63.0 | 2.07 | 552 (10000) | 522 (54/54) | 177.9 | 547 | 491 |  |
| olk_dom_and2_nk | extracted | RC | 143.1 | 200.5 | 0.04 | 56.5 | 10.25 | 50 (3950) | 512 (49/49) | 151.1 | -200 | 479 |  |
| olk_dom_and3_k | extracted | RC | 217.2 | 238.0 | 0.07 | 67.4 | 3.74 | 552 (10000) | 517 (50/50) | 233.3 | 547 | 486 |  |
| olk_dom_and3_nk | extracted | RC | 172.4 | 218.5 | 0.09 | 57.7 | 3.92 | 48 (7750) | 515 (50/49) | 180.9 | -164 | 483 |  |
| olk_dom_or2_k | extracted | RC | 137.2 | 212.4 | 0.09 | 60.9 | 111.29 | 552 (10000) | 528 (47/47) | 145.5 | 547 | 498 |  |
| olk_dom_or2_nk | extracted | RC | 122.3 | 207.7 | 0.19 | 55.3 | 137.53 | 40 (475) | 522 (48/48) | 129.3 | -219 | 492 |  |
| olk_dom_or4_k | extracted | RC | 151.2 | 239.4 | 0.03 | 65.2 | 127.11 | 552 (10000) | 528 (47/47) | 161.3 | 547 | 499 |  |
| olk_dom_or4_nk | extracted | RC | 135.5 | 232.1 | 0.15 | 58.8 | 134.68 | 32 (295) | 525 (47/46) | 143.4 | -271 | 495 |  |
| olk_dom_ao22_k | extracted | RC | 177.8 | 230.3 | 0.07 | 64.8 | 117.43 | 552 (10000) | 522 (51/50) | 189.3 | 547 | 491 |  |
| olk_dom_ao22_nk | extracted | RC | 148.1 | 216.6 | 0.11 | 56.7 | 126.65 | 32 (2200) | 521 (48/49) | 157.3 | -353 | 490 |  |
| olk_dom_buf_k | schematic | - | 118.8 | 181.5 | 0.12 | 54.5 | 1.25 | 552 (10000) | 527 (51/49) | 120.1 | 547 | 497 |  |
| olk_dom_buf_nk | schematic | - | 104.0 | 176.1 | 0.19 | 51.0 | 1.23 | 7 (850) | 523 (51/49) | 109.4 | -350 | 492 |  |
| olk_dom_and2_k | schematic | - | 145.0 | 190.2 | 0.02 | 57.8 | 0.22 | 552 (10000) | 526 (51/51) | 158.2 | 547 | 496 |  |
| olk_dom_and2_nk | schematic | - | 127.6 | 181.3 | 0.04 | 52.8 | 0.38 | 5 (3950) | 521 (51/51) | 135.3 | -424 | 491 |  |
| olk_dom_and3_k | schematic | - | 179.2 | 206.6 | 0.06 | 59.4 | 0.23 | 552 (10000) | 525 (53/51) | 193.7 | 547 | 496 |  |
| olk_dom_and3_nk | schematic | - | 152.1 | 200.8 | 0.08 | 54.3 | 0.22 | 3 (7750) | 521 (53/51) | 163.3 | -362 | 490 |  |
| olk_dom_or2_k | schematic | - | 126.2 | 195.3 | 0.08 | 56.7 | 80.09 | 552 (10000) | 528 (49/48) | 134.2 | 547 | 499 |  |
| olk_dom_or2_nk | schematic | - | 111.0 | 190.1 | 0.12 | 52.0 | 88.71 | 6 (475) | 524 (50/48) | 118.2 | -367 | 494 |  |
| olk_dom_or4_k | schematic | - | 138.6 | 223.7 | 0.03 | 60.9 | 81.66 | 552 (10000) | 530 (48/48) | 147.8 | 547 | 501 |  |
| olk_dom_or4_nk | schematic | - | 125.5 | 218.7 | 0.07 | 56.2 | 89.42 | 4 (295) | 527 (49/48) | 133.9 | -385 | 497 |  |
| olk_dom_ao22_k | schematic | - | 157.3 | 209.0 | 0.06 | 59.2 | 76.14 | 552 (10000) | 527 (52/51) | 168.7 | 547 | 497 |  |
| olk_dom_ao22_nk | schematic | - | 135.7 | 203.2 | 0.08 | 54.3 | 84.85 | 6 (2200) | 522 (52/51) | 144.0 | -505 | 492 |  |
| sg13g2_and2_1 | extracted | RC | 158.5 / 130.0 | - | - | 48.9 | 0.12 | - (-) | - (-/-) | 167.1 | - | - |  |
| sg13g2_and2_1 | schematic | - | 151.3 / 128.7 | - | - | 47.8 | 0.12 | - (-) | - (-/-) | 160.3 | - | - |  |
| sg13g2_or4_1 | extracted | RC | 159.2 / 294.3 | - | - | 54.9 | 0.22 | - (-) | - (-/-) | 168.6 | - | - |  |
| sg13g2_or4_1 | schematic | - | 151.9 / 279.2 | - | - | 53.3 | 0.22 | - (-) | - (-/-) | 161.3 | - | - |  |

## Keeper lesson (ss 125 C)

| no-keeper cell | margin at own period mV | dyn reaches VM after ns | margin at keeper twin's period mV |
|---|---|---|---|
| olk_dom_buf_nk | 41 | 1183 | -639 |
| olk_dom_and2_nk | 50 | 5459 | -338 |
| olk_dom_and3_nk | 48 | - | 7 |
| olk_dom_or2_nk | 40 | 632 | -644 |
| olk_dom_or4_nk | 32 | 367 | -646 |
| olk_dom_ao22_nk | 32 | 2730 | -639 |

Target (extracted olk_dom_and2_k evaluate <= 0.6 x extracted sg13g2_and2_1, tt 27 C): 165.9 ps vs kit rise 158.5 ps / fall 130.0 ps: ratio 1.05 to the kit's rising output (1.05 to its worst arc): **NOT met**.

Target (extracted olk_dom_and2_nk evaluate <= 0.6 x extracted sg13g2_and2_1, tt 27 C): 143.1 ps vs kit rise 158.5 ps / fall 130.0 ps: ratio 0.90 to the kit's rising output (0.90 to its worst arc): **NOT met**.
