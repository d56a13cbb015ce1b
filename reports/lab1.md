# lab1 on the extracted bench

Regenerate: `make lab1-report` (= `.venv/bin/python -m olkeep.bench.extracted --report lab1`).
Extraction: klayout-pex 2.5D, `--pdk ihp-sg13g2`, RC unless kpex's check fails (then CC; column `pex`).
Bench (olkeep/bench/extracted.py): inputs and clock through the kit's sg13g2_inv_1 from 96.6 ps (20-80) ramps, 23.4 fF on X. Delay: CLK pin 50 % -> X 50 %, worst minimal evaluating vector; precharge CLK fall -> X fall. Energy per 2 ns cycle from the cell's VDD (load included): output staying low / switching; leakage of a copy held in precharge (kit cells: inputs low) by DC sources. Hold: CLK high, inputs at input_noise_mV DC, margin = dyn - VM of the output inverter (measured at the corner) at half the low-clock period. Setup: inputs reach 50 % setup_ps (measured at the pins) before CLK; evaluate must happen, and a late-falling input must not discharge dyn (margin = min dyn - VM). Kit cells: worst sensitised arc (rise / fall), energy of one input toggle cycle.

| cell | netlist | pex | eval ps tt27 | pre ps | E low fJ | E sw fJ | leak nW | hold mV ss125 (window ns) | setup mV ff-40 (arrival ps) | eval ps tt150 | hold mV ss150 | setup mV ff150 | fails |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | extracted | RC | 133.6 | 205.5 | 0.20 | 60.4 | 0.16 | 552 (10000) | 527 (49/49) | 141.1 | 547 | 497 |  |
| olk_dom_buf_nk | extracted | RC | 112.8 | 190.0 | 0.26 | 54.0 | 0.15 | 33 (850) | 519 (49/48) | 118.4 | -207 | 488 |  |
| olk_dom_and2_k | extracted | RC | 164.3 | 210.0 | 0.03 | 62.4 | 0.16 | 552 (10000) | 521 (51/51) | 177.1 | 547 | 491 |  |
| olk_dom_and2_nk | extracted | RC | 142.6 | 202.6 | 0.04 | 56.5 | 0.15 | 57 (3950) | 509 (51/51) | 151.8 | -197 | 476 |  |
| olk_dom_and3_k | extracted | RC | 203.8 | 226.1 | 0.08 | 64.3 | 0.16 | 552 (20000) | 523 (51/51) | 218.4 | 547 | 493 |  |
| olk_dom_and3_nk | extracted | RC | 171.9 | 217.6 | 0.10 | 59.0 | 0.15 | 52 (7750) | 510 (53/52) | 183.0 | -138 | 477 |  |
| olk_dom_or2_k | extracted | RC | 137.6 | 214.0 | 0.03 | 63.5 | 0.16 | 552 (10000) | 527 (47/47) | 147.7 | 547 | 497 |  |
| olk_dom_or2_nk | extracted | RC | 121.7 | 198.9 | 0.19 | 54.8 | 0.15 | 34 (475) | 520 (45/45) | 128.5 | -236 | 489 |  |
| olk_dom_or4_k | extracted | RC | 153.9 | 240.6 | 0.08 | 65.5 | 0.17 | 552 (10000) | 530 (47/46) | 163.5 | 547 | 501 |  |
| olk_dom_or4_nk | extracted | RC | 137.2 | 235.7 | 0.17 | 59.7 | 0.16 | 44 (295) | 527 (46/46) | 146.5 | -235 | 497 |  |
| olk_dom_ao22_k | extracted | RC | 175.3 | 227.5 | 0.03 | 65.4 | 0.16 | 552 (10000) | 521 (48/50) | 188.9 | 547 | 490 |  |
| olk_dom_ao22_nk | extracted | RC | 150.9 | 213.2 | 0.07 | 58.1 | 0.15 | 46 (2200) | 521 (49/50) | 159.8 | -315 | 491 |  |
| olk_dom_buf_k | schematic | - | 118.6 | 184.2 | 0.13 | 54.8 | 0.16 | 552 (10000) | 527 (51/49) | 125.1 | 547 | 497 |  |
| olk_dom_buf_nk | schematic | - | 103.3 | 176.1 | 0.19 | 51.2 | 0.15 | 7 (850) | 523 (51/49) | 109.1 | -350 | 492 |  |
| olk_dom_and2_k | schematic | - | 144.2 | 187.5 | 0.02 | 57.8 | 0.16 | 552 (10000) | 526 (51/51) | 157.7 | 547 | 496 |  |
| olk_dom_and2_nk | schematic | - | 127.3 | 181.8 | 0.04 | 52.8 | 0.15 | 5 (3950) | 521 (51/51) | 135.6 | -424 | 491 |  |
| olk_dom_and3_k | schematic | - | 179.0 | 205.6 | 0.07 | 59.6 | 0.16 | 552 (20000) | 525 (53/51) | 193.1 | 547 | 496 |  |
| olk_dom_and3_nk | schematic | - | 150.5 | 198.4 | 0.10 | 55.1 | 0.15 | 3 (7750) | 521 (53/51) | 161.8 | -362 | 490 |  |
| olk_dom_or2_k | schematic | - | 121.9 | 190.9 | 0.03 | 57.7 | 0.16 | 552 (10000) | 528 (49/48) | 133.8 | 547 | 499 |  |
| olk_dom_or2_nk | schematic | - | 111.0 | 182.5 | 0.17 | 52.1 | 0.15 | 6 (475) | 524 (50/48) | 117.3 | -367 | 494 |  |
| olk_dom_or4_k | schematic | - | 138.6 | 223.7 | 0.07 | 60.9 | 0.17 | 552 (10000) | 530 (48/48) | 148.0 | 547 | 501 |  |
| olk_dom_or4_nk | schematic | - | 125.3 | 218.7 | 0.09 | 56.2 | 0.16 | 4 (295) | 527 (49/48) | 133.0 | -385 | 497 |  |
| olk_dom_ao22_k | schematic | - | 152.9 | 201.8 | 0.02 | 60.0 | 0.16 | 552 (10000) | 527 (50/51) | 168.3 | 547 | 497 |  |
| olk_dom_ao22_nk | schematic | - | 135.2 | 193.8 | 0.04 | 54.4 | 0.15 | 6 (2200) | 522 (51/51) | 144.3 | -505 | 492 |  |
| sg13g2_and2_1 | extracted | RC | 158.5 / 135.3 | - | - | 48.7 | 0.12 | - (-) | - (-/-) | 167.0 | - | - |  |
| sg13g2_and2_1 | schematic | - | 151.3 / 134.1 | - | - | 47.4 | 0.12 | - (-) | - (-/-) | 160.3 | - | - |  |
| sg13g2_or4_1 | extracted | RC | 159.2 / 294.3 | - | - | 55.1 | 0.22 | - (-) | - (-/-) | 168.6 | - | - |  |
| sg13g2_or4_1 | schematic | - | 151.9 / 279.2 | - | - | 53.8 | 0.22 | - (-) | - (-/-) | 161.3 | - | - |  |

## Keeper lesson (ss 125 C)

| no-keeper cell | margin at own period mV | dyn reaches VM after ns | margin at keeper twin's period mV |
|---|---|---|---|
| olk_dom_buf_nk | 33 | 1123 | -639 |
| olk_dom_and2_nk | 57 | 5507 | -332 |
| olk_dom_and3_nk | 52 | 10907 | -327 |
| olk_dom_or2_nk | 34 | 616 | -644 |
| olk_dom_or4_nk | 44 | 388 | -646 |
| olk_dom_ao22_nk | 46 | 2853 | -639 |

Target (extracted olk_dom_and2_k evaluate <= 0.6 x extracted sg13g2_and2_1, tt 27 C): 164.3 ps vs kit rise 158.5 ps / fall 135.3 ps: ratio 1.04 to the kit's rising output (1.04 to its worst arc): **NOT met**.

Target (extracted olk_dom_and2_nk evaluate <= 0.6 x extracted sg13g2_and2_1, tt 27 C): 142.6 ps vs kit rise 158.5 ps / fall 135.3 ps: ratio 0.90 to the kit's rising output (0.90 to its worst arc): **NOT met**.
