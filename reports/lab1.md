# lab1 on the extracted bench

Regenerate: `make lab1-report` (= `.venv/bin/python -m olkeep.bench.extracted --report lab1`).
Extraction: klayout-pex 2.5D, `--pdk ihp-sg13g2`, RC unless kpex's check fails (then CC; column `pex`).
Bench (olkeep/bench/extracted.py): inputs and clock through the kit's sg13g2_inv_1 from 96.6 ps (20-80) ramps, 23.4 fF on X. Delay: CLK pin 50 % -> X 50 %, worst minimal evaluating vector; precharge CLK fall -> X fall. Energy per 2 ns cycle from the cell's VDD (load included): output staying low / switching; leakage in precharge. Hold: CLK high, inputs at input_noise_mV DC, margin = dyn - VM of the output inverter (measured at the corner) at half the low-clock period. Setup: inputs reach 50 % setup_ps (measured at the pins) before CLK; evaluate must happen, and a late-falling input must not discharge dyn (margin = min dyn - VM). Kit cells: worst sensitised arc (rise / fall), energy of one input toggle cycle.

| cell | netlist | pex | eval ps tt27 | pre ps | E low fJ | E sw fJ | leak nW | hold mV ss125 (window ns) | setup mV ff-40 (arrival ps) | eval ps tt150 | hold mV ss150 | setup mV ff150 | fails |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | extracted | RC | 129.9 | 191.6 | 0.16 | 59.0 | 25.06 | 552 (10000) | 527 (49/49) | 137.0 | 547 | 498 |  |
| olk_dom_buf_nk | extracted | RC | 115.4 | 193.3 | 0.26 | 54.9 | 3.47 | 42 (850) | 522 (49/49) | 121.7 | -164 | 491 |  |
| olk_dom_and2_k | extracted | RC | 163.3 | 208.9 | 0.03 | 62.5 | 4.24 | 552 (10000) | 520 (51/51) | 175.5 | 547 | 489 |  |
| olk_dom_and2_nk | extracted | RC | 137.9 | 194.2 | 0.08 | 55.1 | 9.69 | 35 (3950) | 514 (51/51) | 146.0 | -256 | 481 |  |
| olk_dom_and3_k | extracted | RC | 211.6 | 230.9 | 0.08 | 66.8 | 4.71 | 552 (10000) | 518 (53/52) | 226.5 | 547 | 487 |  |
| olk_dom_and3_nk | extracted | RC | 165.9 | 207.2 | 0.02 | 57.1 | 4.61 | 33 (7750) | 512 (50/50) | 175.5 | -207 | 480 |  |
| olk_dom_or2_k | extracted | RC | 134.6 | 203.2 | 0.08 | 60.4 | 1.54 | 552 (10000) | 527 (47/47) | 142.6 | 547 | 497 |  |
| olk_dom_or2_nk | extracted | RC | 121.0 | 202.5 | 0.19 | 54.6 | 124.69 | 34 (475) | 523 (48/48) | 127.9 | -247 | 492 |  |
| olk_dom_or4_k | extracted | RC | 150.2 | 236.5 | 0.03 | 64.9 | 124.10 | 552 (10000) | 528 (47/47) | 159.9 | 547 | 499 |  |
| olk_dom_or4_nk | extracted | RC | 133.8 | 230.4 | 0.11 | 58.4 | 126.22 | 28 (295) | 525 (47/47) | 142.4 | -288 | 495 |  |
| olk_dom_ao22_k | extracted | RC | 168.2 | 219.6 | 0.08 | 62.4 | 120.22 | 552 (10000) | 523 (48/50) | 181.7 | 547 | 492 |  |
| olk_dom_ao22_nk | extracted | RC | 146.8 | 214.6 | 0.05 | 57.3 | 7.03 | 36 (2200) | 517 (50/51) | 158.1 | -356 | 486 |  |
| olk_dom_buf_k | schematic | - | 118.6 | 173.3 | 0.10 | 54.8 | 30.85 | 552 (10000) | 527 (50/49) | 125.1 | 547 | 497 |  |
| olk_dom_buf_nk | schematic | - | 103.3 | 176.1 | 0.20 | 51.5 | 1.23 | 7 (850) | 523 (51/49) | 109.4 | -350 | 492 |  |
| olk_dom_and2_k | schematic | - | 144.5 | 188.1 | 0.02 | 57.8 | 0.28 | 552 (10000) | 526 (51/51) | 158.3 | 547 | 496 |  |
| olk_dom_and2_nk | schematic | - | 127.6 | 180.3 | 0.07 | 52.6 | 0.43 | 5 (3950) | 521 (52/51) | 135.9 | -424 | 491 |  |
| olk_dom_and3_k | schematic | - | 176.2 | 203.3 | 0.07 | 60.6 | 0.24 | 552 (10000) | 525 (53/51) | 194.0 | 547 | 496 |  |
| olk_dom_and3_nk | schematic | - | 150.7 | 193.2 | 0.02 | 54.8 | 0.24 | 3 (7750) | 521 (53/51) | 163.3 | -362 | 490 |  |
| olk_dom_or2_k | schematic | - | 125.8 | 188.6 | 0.06 | 57.2 | 1.23 | 552 (10000) | 528 (49/48) | 133.5 | 547 | 499 |  |
| olk_dom_or2_nk | schematic | - | 111.0 | 190.0 | 0.12 | 51.9 | 88.04 | 6 (475) | 524 (50/48) | 118.3 | -367 | 494 |  |
| olk_dom_or4_k | schematic | - | 138.8 | 223.6 | 0.03 | 60.9 | 81.67 | 552 (10000) | 530 (48/48) | 147.9 | 547 | 501 |  |
| olk_dom_or4_nk | schematic | - | 125.6 | 218.7 | 0.07 | 56.2 | 89.44 | 4 (295) | 527 (49/48) | 134.1 | -385 | 497 |  |
| olk_dom_ao22_k | schematic | - | 156.5 | 206.1 | 0.07 | 59.2 | 76.14 | 552 (10000) | 527 (50/51) | 168.0 | 547 | 497 |  |
| olk_dom_ao22_nk | schematic | - | 135.6 | 199.2 | 0.02 | 54.7 | 0.27 | 6 (2200) | 522 (51/51) | 144.0 | -505 | 492 |  |
| sg13g2_and2_1 | extracted | RC | 158.1 / 141.0 | - | - | 48.2 | 0.12 | - (-) | - (-/-) | 166.4 | - | - |  |
| sg13g2_and2_1 | schematic | - | 151.3 / 130.2 | - | - | 47.7 | 0.12 | - (-) | - (-/-) | 160.3 | - | - |  |
| sg13g2_or4_1 | extracted | RC | 159.2 / 294.3 | - | - | 55.0 | 0.22 | - (-) | - (-/-) | 168.6 | - | - |  |
| sg13g2_or4_1 | schematic | - | 151.9 / 277.7 | - | - | 53.3 | 0.22 | - (-) | - (-/-) | 161.3 | - | - |  |

## Keeper lesson (ss 125 C)

| no-keeper cell | margin at own period mV | dyn reaches VM after ns | margin at keeper twin's period mV |
|---|---|---|---|
| olk_dom_buf_nk | 42 | 1195 | -639 |
| olk_dom_and2_nk | 35 | 5089 | -397 |
| olk_dom_and3_nk | 33 | 9922 | -1 |
| olk_dom_or2_nk | 34 | 611 | -644 |
| olk_dom_or4_nk | 28 | 358 | -646 |
| olk_dom_ao22_nk | 36 | 2734 | -639 |

Target (extracted olk_dom_and2_k evaluate <= 0.6 x extracted sg13g2_and2_1, tt 27 C): 163.3 ps vs kit rise 158.1 ps / fall 141.0 ps: ratio 1.03 to the kit's rising output (1.03 to its worst arc): **NOT met**.

Target (extracted olk_dom_and2_nk evaluate <= 0.6 x extracted sg13g2_and2_1, tt 27 C): 137.9 ps vs kit rise 158.1 ps / fall 141.0 ps: ratio 0.87 to the kit's rising output (0.87 to its worst arc): **NOT met**.
