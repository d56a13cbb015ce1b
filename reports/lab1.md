# lab1 on the extracted bench

Regenerate: `make lab1-report` (= `.venv/bin/python -m olkeep.bench.extracted --report lab1`).
Extraction: klayout-pex 2.5D, `--pdk ihp-sg13g2`, RC unless kpex's check fails (then CC; column `pex`).
Bench (olkeep/bench/extracted.py): inputs and clock through the kit's sg13g2_inv_1 from 96.6 ps (20-80) ramps, 23.4 fF on X. Delay: CLK pin 50 % -> X 50 %, worst minimal evaluating vector; precharge CLK fall -> X fall. Energy per 2 ns cycle from the cell's VDD (load included): output staying low / switching; leakage of a copy held in precharge (kit cells: inputs low) by DC sources. Hold: CLK high, inputs at input_noise_mV DC, margin = dyn - VM of the output inverter (measured at the corner) at half the low-clock period. Setup: inputs reach 50 % setup_ps (measured at the pins) before CLK; evaluate must happen, and a late-falling input must not discharge dyn (margin = min dyn - VM). Kit cells: worst sensitised arc (rise / fall), energy of one input toggle cycle.

| cell | netlist | pex | eval ps tt27 | pre ps | E low fJ | E sw fJ | leak nW | hold mV ss125 (window ns) | setup mV ff-40 (arrival ps) | eval ps tt150 | hold mV ss150 | setup mV ff150 | fails |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | extracted | RC | 105.0 | 352.1 | 0.12 | 73.3 | 0.28 | 502 (10000) | 467 (63/70) | 105.3 | 492 | 411 |  |
| olk_dom_buf_nk | extracted | RC | 98.7 | 343.8 | 0.17 | 67.6 | 0.27 | 112 (850) | 461 (63/70) | 98.1 | -12 | 405 |  |
| olk_dom_and2_k | extracted | RC | 139.8 | 319.4 | 0.00 | 68.1 | 0.21 | 515 (10000) | 466 (63/67) | 145.0 | 508 | 419 |  |
| olk_dom_and2_nk | extracted | RC | 124.8 | 310.1 | 0.01 | 62.9 | 0.20 | 63 (3950) | 442 (61/67) | 128.4 | -131 | 393 |  |
| olk_dom_and3_k | extracted | RC | 178.0 | 332.2 | -0.00 | 70.2 | 0.21 | 515 (20000) | 465 (65/69) | 186.1 | 508 | 419 |  |
| olk_dom_and3_nk | extracted | RC | 153.5 | 321.3 | 0.01 | 64.3 | 0.20 | 62 (7750) | 443 (61/65) | 159.2 | -128 | 393 |  |
| olk_dom_or2_k | extracted | RC | 104.7 | 344.4 | 0.06 | 71.0 | 0.28 | 501 (10000) | 468 (60/66) | 107.4 | 492 | 413 |  |
| olk_dom_or2_nk | extracted | RC | 98.4 | 352.1 | 0.23 | 68.4 | 0.27 | 93 (475) | 464 (64/71) | 98.4 | -46 | 408 |  |
| olk_dom_or4_k | extracted | RC | 121.2 | 341.3 | 0.02 | 70.4 | 0.22 | 515 (10000) | 485 (60/63) | 126.7 | 507 | 438 |  |
| olk_dom_or4_nk | extracted | RC | 112.7 | 334.1 | 0.11 | 65.5 | 0.21 | 57 (295) | 478 (59/63) | 117.1 | -188 | 431 |  |
| olk_dom_ao22_k | extracted | RC | 147.0 | 339.9 | -0.00 | 70.8 | 0.21 | 515 (10000) | 475 (63/68) | 152.2 | 508 | 428 |  |
| olk_dom_ao22_nk | extracted | RC | 124.8 | 319.2 | 0.07 | 63.5 | 0.20 | 41 (2200) | 461 (63/67) | 128.6 | -266 | 414 |  |
| olk_dom_buf_k | schematic | - | 83.3 | 288.4 | 0.07 | 63.0 | 0.28 | 501 (10000) | 468 (62/66) | 84.0 | 492 | 413 |  |
| olk_dom_buf_nk | schematic | - | 77.3 | 281.8 | 0.07 | 59.7 | 0.27 | 29 (850) | 460 (62/66) | 77.3 | -169 | 405 |  |
| olk_dom_and2_k | schematic | - | 114.7 | 272.6 | 0.02 | 60.8 | 0.21 | 515 (10000) | 479 (61/63) | 119.4 | 508 | 433 |  |
| olk_dom_and2_nk | schematic | - | 102.7 | 265.7 | 0.01 | 56.8 | 0.20 | 12 (3950) | 470 (61/63) | 105.8 | -366 | 424 |  |
| olk_dom_and3_k | schematic | - | 146.3 | 285.8 | 0.02 | 63.0 | 0.21 | 515 (20000) | 479 (62/63) | 154.3 | 508 | 433 |  |
| olk_dom_and3_nk | schematic | - | 127.0 | 278.6 | 0.01 | 58.6 | 0.20 | 7 (7750) | 470 (62/64) | 132.5 | -362 | 424 |  |
| olk_dom_or2_k | schematic | - | 88.4 | 297.9 | 0.06 | 64.2 | 0.28 | 501 (10000) | 469 (59/62) | 90.8 | 492 | 414 |  |
| olk_dom_or2_nk | schematic | - | 80.4 | 299.4 | 0.06 | 61.5 | 0.27 | 22 (475) | 461 (61/66) | 81.1 | -231 | 406 |  |
| olk_dom_or4_k | schematic | - | 103.6 | 299.8 | 0.03 | 63.9 | 0.22 | 515 (10000) | 483 (56/58) | 108.9 | 507 | 436 |  |
| olk_dom_or4_nk | schematic | - | 95.6 | 293.4 | 0.03 | 60.1 | 0.21 | 5 (295) | 476 (56/58) | 100.0 | -360 | 429 |  |
| olk_dom_ao22_k | schematic | - | 120.0 | 289.6 | 0.01 | 62.9 | 0.21 | 515 (10000) | 479 (61/64) | 125.5 | 508 | 434 |  |
| olk_dom_ao22_nk | schematic | - | 107.7 | 283.2 | 0.01 | 58.9 | 0.20 | 7 (2200) | 470 (61/64) | 111.5 | -466 | 424 |  |
| sg13g2_and2_1 | extracted | RC | 154.6 / 128.4 | - | - | 48.5 | 0.12 | - (-) | - (-/-) | 161.9 | - | - |  |
| sg13g2_and2_1 | schematic | - | 146.7 / 121.6 | - | - | 47.2 | 0.12 | - (-) | - (-/-) | 154.1 | - | - |  |
| sg13g2_or4_1 | extracted | RC | 152.8 / 290.5 | - | - | 54.9 | 0.22 | - (-) | - (-/-) | 161.7 | - | - |  |
| sg13g2_or4_1 | schematic | - | 144.6 / 271.8 | - | - | 53.6 | 0.22 | - (-) | - (-/-) | 153.7 | - | - |  |

## Keeper lesson (ss 125 C)

| no-keeper cell | margin at own period mV | dyn reaches VM after ns | margin at keeper twin's period mV |
|---|---|---|---|
| olk_dom_buf_nk | 112 | 1689 | -692 |
| olk_dom_and2_nk | 63 | 6011 | -236 |
| olk_dom_and3_nk | 62 | 11527 | -273 |
| olk_dom_or2_nk | 93 | 831 | -695 |
| olk_dom_or4_nk | 57 | 416 | -683 |
| olk_dom_ao22_nk | 41 | 2949 | -678 |

## Against the kit (extracted, tt 27 C)

Each cell on the bench above beside its kit counterpart (AND2/AND3/BUF: sg13g2_and2_1, OR2/OR4/AO22: sg13g2_or4_1), equal load (23.4 fF) and slews. data->X: one data pin rises 300 ps after the clock's driver edge (CLK already high, the other inputs already at their enabling levels: the delay inside a domino chain), pin 50 % -> X 50 %, worst pin. CLK->X: as above (the first stage of a chain). Kit: its worst sensitised arc, rise or fall. Equal data-input capacitance is checked, not scaled: data pin fF = the charge the pin takes from its driver over 600 ps of its rising edge in that arc / VDD (Miller included), worst pin of each cell; a ratio counts only when ours is at most the kit's. Energy: cell VDD per 2 ns cycle, load included (data-arc cycle, CLK-arc cycle; kit: one input toggle cycle). The clock pin's capacitance (its driver's energy is C V^2 per cycle) is beside it.

| cell | kit | data->X ps (late pin) | CLK->X ps | kit worst ps | data / kit | CLK / kit | data pin fF (ours / kit) | CLK pin fF | E data cycle fJ | E CLK cycle fJ | kit E toggle fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | sg13g2_and2_1 | 92.2 (A) | 105.0 | 154.6 | 0.60 | 0.68 | 2.30 / 3.54 | 9.15 | 73.8 | 73.3 | 48.5 |
| olk_dom_buf_nk | sg13g2_and2_1 | 86.2 (A) | 98.7 | 154.6 | 0.56 | 0.64 | 2.44 / 3.54 | 9.72 | 68.6 | 67.6 | 48.5 |
| olk_dom_and2_k | sg13g2_and2_1 | 131.4 (B (A=1)) | 139.8 | 154.6 | 0.85 | 0.90 | 2.61 / 3.54 | 7.17 | 68.5 | 68.1 | 48.5 |
| olk_dom_and2_nk | sg13g2_and2_1 | 118.3 (B (A=1)) | 124.8 | 154.6 | 0.77 | 0.81 | 3.00 / 3.54 | 7.15 | 63.9 | 62.9 | 48.5 |
| olk_dom_and3_k | sg13g2_and2_1 | 167.7 (C (A=1 B=1)) | 178.0 | 154.6 | 1.08 | 1.15 | 2.54 / 3.54 | 7.42 | 70.4 | 70.2 | 48.5 |
| olk_dom_and3_nk | sg13g2_and2_1 | 146.5 (C (A=1 B=1)) | 153.5 | 154.6 | 0.95 | 0.99 | 3.11 / 3.54 | 7.19 | 65.0 | 64.3 | 48.5 |
| olk_dom_or2_k | sg13g2_or4_1 | 93.5 (B (A=0)) | 104.7 | 290.5 | 0.32 | 0.36 | 2.43 / 3.49 | 7.33 | 71.7 | 71.0 | 54.9 |
| olk_dom_or2_nk | sg13g2_or4_1 | 86.3 (B (A=0)) | 98.4 | 290.5 | 0.30 | 0.34 | 2.41 / 3.49 | 9.75 | 69.1 | 68.4 | 54.9 |
| olk_dom_or4_k | sg13g2_or4_1 | 108.3 (C (A=0 B=0 D=0)) | 121.2 | 290.5 | 0.37 | 0.42 | 2.53 / 3.49 | 6.22 | 70.9 | 70.4 | 54.9 |
| olk_dom_or4_nk | sg13g2_or4_1 | 101.5 (B (A=0 C=0 D=0)) | 112.7 | 290.5 | 0.35 | 0.39 | 2.51 / 3.49 | 6.14 | 66.3 | 65.5 | 54.9 |
| olk_dom_ao22_k | sg13g2_or4_1 | 137.0 (A2 (A1=1 B1=0 B2=0)) | 147.0 | 290.5 | 0.47 | 0.51 | 2.43 / 3.49 | 7.30 | 71.4 | 70.8 | 54.9 |
| olk_dom_ao22_nk | sg13g2_or4_1 | 116.7 (B2 (A1=0 A2=0 B1=1)) | 124.8 | 290.5 | 0.40 | 0.43 | 2.50 / 3.49 | 6.96 | 64.4 | 63.5 | 54.9 |

Target (extracted olk_dom_buf_k data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 92.2 ps vs 154.6 ps: ratio 0.596: **met**.

Target (extracted olk_dom_buf_k CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 105.0 ps vs 154.6 ps: ratio 0.679: **met**.

Target (extracted olk_dom_buf_nk data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 86.2 ps vs 154.6 ps: ratio 0.557: **met**.

Target (extracted olk_dom_buf_nk CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 98.7 ps vs 154.6 ps: ratio 0.639: **met**.

Target (extracted olk_dom_and2_k data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 131.4 ps vs 154.6 ps: ratio 0.850: **NOT met**.

Target (extracted olk_dom_and2_k CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 139.8 ps vs 154.6 ps: ratio 0.905: **NOT met**.

Target (extracted olk_dom_and2_nk data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 118.3 ps vs 154.6 ps: ratio 0.765: **NOT met**.

Target (extracted olk_dom_and2_nk CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 124.8 ps vs 154.6 ps: ratio 0.808: **met**.

Target (extracted olk_dom_and3_k data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 167.7 ps vs 154.6 ps: ratio 1.085: **NOT met**.

Target (extracted olk_dom_and3_k CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 178.0 ps vs 154.6 ps: ratio 1.152: **NOT met**.

Target (extracted olk_dom_and3_nk data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 146.5 ps vs 154.6 ps: ratio 0.948: **NOT met**.

Target (extracted olk_dom_and3_nk CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 153.5 ps vs 154.6 ps: ratio 0.993: **NOT met**.

Target (extracted olk_dom_or2_k data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 93.5 ps vs 290.5 ps: ratio 0.322: **met**.

Target (extracted olk_dom_or2_k CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 104.7 ps vs 290.5 ps: ratio 0.361: **met**.

Target (extracted olk_dom_or2_nk data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 86.3 ps vs 290.5 ps: ratio 0.297: **met**.

Target (extracted olk_dom_or2_nk CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 98.4 ps vs 290.5 ps: ratio 0.339: **met**.

Target (extracted olk_dom_or4_k data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 108.3 ps vs 290.5 ps: ratio 0.373: **met**.

Target (extracted olk_dom_or4_k CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 121.2 ps vs 290.5 ps: ratio 0.417: **met**.

Target (extracted olk_dom_or4_nk data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 101.5 ps vs 290.5 ps: ratio 0.349: **met**.

Target (extracted olk_dom_or4_nk CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 112.7 ps vs 290.5 ps: ratio 0.388: **met**.

Target (extracted olk_dom_ao22_k data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 137.0 ps vs 290.5 ps: ratio 0.471: **met**.

Target (extracted olk_dom_ao22_k CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 147.0 ps vs 290.5 ps: ratio 0.506: **met**.

Target (extracted olk_dom_ao22_nk data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 116.7 ps vs 290.5 ps: ratio 0.402: **met**.

Target (extracted olk_dom_ao22_nk CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 124.8 ps vs 290.5 ps: ratio 0.430: **met**.

