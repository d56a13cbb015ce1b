# lab1 on the extracted bench

Regenerate: `make lab1-report` (= `.venv/bin/python -m olkeep.bench.extracted --report lab1`).
Extraction: klayout-pex 2.5D, `--pdk ihp-sg13g2`, RC unless kpex's check fails (then CC; column `pex`).
Bench (olkeep/bench/extracted.py): inputs and clock through the kit's sg13g2_inv_1 from 96.6 ps (20-80) ramps, 23.4 fF on X. Delay: CLK pin 50 % -> X 50 %, worst minimal evaluating vector; precharge CLK fall -> X fall. Energy per 2 ns cycle from the cell's VDD (load included): output staying low / switching; leakage of a copy held in precharge (kit cells: inputs low) by DC sources. Hold: CLK high, inputs at input_noise_mV DC, margin = dyn - VM of the output inverter (measured at the corner) at half the low-clock period. Setup: inputs reach 50 % setup_ps (measured at the pins) before CLK; evaluate must happen, and a late-falling input must not discharge dyn (margin = min dyn - VM). Kit cells: worst sensitised arc (rise / fall), energy of one input toggle cycle.

| cell | netlist | pex | eval ps tt27 | pre ps | E low fJ | E sw fJ | leak nW | hold mV ss125 (window ns) | setup mV ff-40 (arrival ps) | eval ps tt150 | hold mV ss150 | setup mV ff150 | fails |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | extracted | RC | 100.9 | 296.3 | 0.14 | 64.4 | 0.22 | 515 (10000) | 478 (60/65) | 103.0 | 507 | 431 |  |
| olk_dom_buf_nk | extracted | RC | 96.4 | 276.8 | 0.13 | 58.4 | 0.20 | 55 (850) | 463 (56/59) | 98.9 | -132 | 416 |  |
| olk_dom_and2_k | extracted | RC | 136.3 | 314.4 | 0.00 | 68.0 | 0.21 | 515 (10000) | 472 (63/68) | 141.2 | 508 | 426 |  |
| olk_dom_and2_nk | extracted | RC | 137.5 | 195.4 | 0.03 | 55.2 | 0.15 | 43 (3950) | 504 (57/58) | 144.9 | -240 | 480 |  |
| olk_dom_and3_k | extracted | RC | 186.6 | 265.2 | 0.01 | 61.2 | 0.15 | 535 (20000) | 480 (56/57) | 198.5 | 529 | 447 |  |
| olk_dom_and3_nk | extracted | RC | 161.1 | 200.0 | 0.02 | 56.5 | 0.15 | 27 (7750) | 491 (58/58) | 169.5 | -222 | 467 |  |
| olk_dom_or2_k | extracted | RC | 128.3 | 198.5 | 0.03 | 59.9 | 0.16 | 552 (10000) | 513 (54/55) | 135.5 | 547 | 487 |  |
| olk_dom_or2_nk | extracted | RC | 116.9 | 194.4 | 0.05 | 55.3 | 0.15 | 29 (475) | 502 (55/55) | 122.6 | -244 | 475 |  |
| olk_dom_or4_k | extracted | RC | 143.8 | 224.1 | 0.02 | 64.1 | 0.17 | 552 (10000) | 520 (53/54) | 152.4 | 547 | 494 |  |
| olk_dom_or4_nk | extracted | RC | 127.7 | 214.6 | 0.07 | 58.4 | 0.16 | 21 (295) | 511 (54/54) | 134.6 | -309 | 485 |  |
| olk_dom_ao22_k | extracted | RC | 167.2 | 212.1 | 0.02 | 62.8 | 0.16 | 552 (10000) | 511 (57/57) | 177.0 | 547 | 486 |  |
| olk_dom_ao22_nk | extracted | RC | 143.3 | 201.1 | 0.03 | 56.2 | 0.15 | 23 (2200) | 502 (57/57) | 150.0 | -403 | 477 |  |
| olk_dom_buf_k | schematic | - | 86.5 | 258.4 | 0.08 | 58.8 | 0.22 | 515 (10000) | 479 (59/62) | 88.2 | 507 | 433 |  |
| olk_dom_buf_nk | schematic | - | 82.4 | 243.4 | 0.07 | 54.5 | 0.20 | 11 (850) | 469 (57/58) | 84.6 | -305 | 423 |  |
| olk_dom_and2_k | schematic | - | 113.8 | 273.6 | 0.02 | 60.9 | 0.21 | 515 (10000) | 478 (61/63) | 118.5 | 508 | 433 |  |
| olk_dom_and2_nk | schematic | - | 123.4 | 179.1 | 0.01 | 52.8 | 0.15 | 4 (3950) | 509 (57/57) | 130.8 | -424 | 484 |  |
| olk_dom_and3_k | schematic | - | 168.7 | 248.7 | -0.00 | 58.3 | 0.15 | 535 (20000) | 496 (56/55) | 182.2 | 529 | 462 |  |
| olk_dom_and3_nk | schematic | - | 148.5 | 189.2 | 0.02 | 54.7 | 0.15 | 3 (7750) | 509 (57/57) | 159.0 | -362 | 484 |  |
| olk_dom_or2_k | schematic | - | 118.3 | 184.6 | 0.02 | 56.8 | 0.16 | 552 (10000) | 518 (55/55) | 125.5 | 547 | 493 |  |
| olk_dom_or2_nk | schematic | - | 106.9 | 179.7 | 0.02 | 52.9 | 0.15 | 6 (475) | 511 (55/55) | 112.5 | -368 | 487 |  |
| olk_dom_or4_k | schematic | - | 131.8 | 209.3 | 0.01 | 60.8 | 0.17 | 552 (10000) | 520 (55/55) | 140.8 | 547 | 495 |  |
| olk_dom_or4_nk | schematic | - | 119.5 | 204.5 | 0.02 | 56.6 | 0.16 | 4 (295) | 514 (55/55) | 126.9 | -386 | 489 |  |
| olk_dom_ao22_k | schematic | - | 150.5 | 195.9 | 0.01 | 59.1 | 0.16 | 552 (10000) | 517 (57/57) | 161.0 | 547 | 492 |  |
| olk_dom_ao22_nk | schematic | - | 132.1 | 191.0 | 0.01 | 54.7 | 0.15 | 6 (2200) | 511 (57/57) | 140.1 | -506 | 486 |  |
| sg13g2_and2_1 | extracted | RC | 154.6 / 128.4 | - | - | 48.5 | 0.12 | - (-) | - (-/-) | 161.9 | - | - |  |
| sg13g2_and2_1 | schematic | - | 146.7 / 121.6 | - | - | 47.2 | 0.12 | - (-) | - (-/-) | 154.1 | - | - |  |
| sg13g2_or4_1 | extracted | RC | 152.8 / 290.5 | - | - | 54.9 | 0.22 | - (-) | - (-/-) | 161.7 | - | - |  |
| sg13g2_or4_1 | schematic | - | 144.6 / 271.8 | - | - | 53.6 | 0.22 | - (-) | - (-/-) | 153.7 | - | - |  |

## Keeper lesson (ss 125 C)

| no-keeper cell | margin at own period mV | dyn reaches VM after ns | margin at keeper twin's period mV |
|---|---|---|---|
| olk_dom_buf_nk | 55 | 1269 | -678 |
| olk_dom_and2_nk | 43 | 5236 | -381 |
| olk_dom_and3_nk | 27 | 9655 | -423 |
| olk_dom_or2_nk | 29 | 604 | -644 |
| olk_dom_or4_nk | 21 | 343 | -646 |
| olk_dom_ao22_nk | 23 | 2577 | -639 |

## Against the kit (extracted, tt 27 C)

Each cell on the bench above beside its kit counterpart (AND2/AND3/BUF: sg13g2_and2_1, OR2/OR4/AO22: sg13g2_or4_1), equal load (23.4 fF) and slews. data->X: one data pin rises 300 ps after the clock's driver edge (CLK already high, the other inputs already at their enabling levels: the delay inside a domino chain), pin 50 % -> X 50 %, worst pin. CLK->X: as above (the first stage of a chain). Kit: its worst sensitised arc, rise or fall. Equal data-input capacitance is checked, not scaled: data pin fF = the charge the pin takes from its driver over 600 ps of its rising edge in that arc / VDD (Miller included), worst pin of each cell; a ratio counts only when ours is at most the kit's. Energy: cell VDD per 2 ns cycle, load included (data-arc cycle, CLK-arc cycle; kit: one input toggle cycle). The clock pin's capacitance (its driver's energy is C V^2 per cycle) is beside it.

| cell | kit | data->X ps (late pin) | CLK->X ps | kit worst ps | data / kit | CLK / kit | data pin fF (ours / kit) | CLK pin fF | E data cycle fJ | E CLK cycle fJ | kit E toggle fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | sg13g2_and2_1 | 90.8 (A) | 100.9 | 154.6 | 0.59 | 0.65 | 2.34 / 3.54 | 6.91 | 64.9 | 64.4 | 48.5 |
| olk_dom_buf_nk | sg13g2_and2_1 | 89.1 (A) | 96.4 | 154.6 | 0.58 | 0.62 | 2.62 / 3.54 | 5.36 | 59.5 | 58.4 | 48.5 |
| olk_dom_and2_k | sg13g2_and2_1 | 127.8 (B (A=1)) | 136.3 | 154.6 | 0.83 | 0.88 | 2.37 / 3.54 | 6.86 | 68.5 | 68.0 | 48.5 |
| olk_dom_and2_nk | sg13g2_and2_1 | 133.6 (B (A=1)) | 137.5 | 154.6 | 0.86 | 0.89 | 2.48 / 3.54 | 3.77 | 56.2 | 55.2 | 48.5 |
| olk_dom_and3_k | sg13g2_and2_1 | 180.5 (C (A=1 B=1)) | 186.6 | 154.6 | 1.17 | 1.21 | 2.46 / 3.54 | 3.09 | 61.7 | 61.2 | 48.5 |
| olk_dom_and3_nk | sg13g2_and2_1 | 156.9 (C (A=1 B=1)) | 161.1 | 154.6 | 1.01 | 1.04 | 2.45 / 3.54 | 3.31 | 57.4 | 56.5 | 48.5 |
| olk_dom_or2_k | sg13g2_or4_1 | 117.6 (B (A=0)) | 128.3 | 290.5 | 0.40 | 0.44 | 2.59 / 3.49 | 3.42 | 60.3 | 59.9 | 54.9 |
| olk_dom_or2_nk | sg13g2_or4_1 | 109.4 (B (A=0)) | 116.9 | 290.5 | 0.38 | 0.40 | 2.52 / 3.49 | 3.30 | 56.6 | 55.3 | 54.9 |
| olk_dom_or4_k | sg13g2_or4_1 | 130.2 (A (B=0 C=0 D=0)) | 143.8 | 290.5 | 0.45 | 0.49 | 2.75 / 3.49 | 3.44 | 64.3 | 64.1 | 54.9 |
| olk_dom_or4_nk | sg13g2_or4_1 | 116.5 (C (A=0 B=0 D=0)) | 127.7 | 290.5 | 0.40 | 0.44 | 2.58 / 3.49 | 3.33 | 59.4 | 58.4 | 54.9 |
| olk_dom_ao22_k | sg13g2_or4_1 | 157.1 (B2 (A1=0 A2=0 B1=1)) | 167.2 | 290.5 | 0.54 | 0.58 | 2.76 / 3.49 | 3.40 | 63.1 | 62.8 | 54.9 |
| olk_dom_ao22_nk | sg13g2_or4_1 | 134.3 (A2 (A1=1 B1=0 B2=0)) | 143.3 | 290.5 | 0.46 | 0.49 | 2.55 / 3.49 | 3.39 | 57.1 | 56.2 | 54.9 |

Target (extracted olk_dom_buf_k data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 90.8 ps vs 154.6 ps: ratio 0.587: **met**.

Target (extracted olk_dom_buf_k CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 100.9 ps vs 154.6 ps: ratio 0.653: **met**.

Target (extracted olk_dom_buf_nk data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 89.1 ps vs 154.6 ps: ratio 0.576: **met**.

Target (extracted olk_dom_buf_nk CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 96.4 ps vs 154.6 ps: ratio 0.624: **met**.

Target (extracted olk_dom_and2_k data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 127.8 ps vs 154.6 ps: ratio 0.827: **NOT met**.

Target (extracted olk_dom_and2_k CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 136.3 ps vs 154.6 ps: ratio 0.882: **met**.

Target (extracted olk_dom_and2_nk data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 133.6 ps vs 154.6 ps: ratio 0.864: **NOT met**.

Target (extracted olk_dom_and2_nk CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 137.5 ps vs 154.6 ps: ratio 0.889: **met**.

Target (extracted olk_dom_and3_k data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 180.5 ps vs 154.6 ps: ratio 1.168: **NOT met**.

Target (extracted olk_dom_and3_k CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 186.6 ps vs 154.6 ps: ratio 1.207: **NOT met**.

Target (extracted olk_dom_and3_nk data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 156.9 ps vs 154.6 ps: ratio 1.015: **NOT met**.

Target (extracted olk_dom_and3_nk CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 161.1 ps vs 154.6 ps: ratio 1.042: **NOT met**.

Target (extracted olk_dom_or2_k data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 117.6 ps vs 290.5 ps: ratio 0.405: **met**.

Target (extracted olk_dom_or2_k CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 128.3 ps vs 290.5 ps: ratio 0.441: **met**.

Target (extracted olk_dom_or2_nk data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 109.4 ps vs 290.5 ps: ratio 0.377: **met**.

Target (extracted olk_dom_or2_nk CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 116.9 ps vs 290.5 ps: ratio 0.402: **met**.

Target (extracted olk_dom_or4_k data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 130.2 ps vs 290.5 ps: ratio 0.448: **met**.

Target (extracted olk_dom_or4_k CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 143.8 ps vs 290.5 ps: ratio 0.495: **met**.

Target (extracted olk_dom_or4_nk data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 116.5 ps vs 290.5 ps: ratio 0.401: **met**.

Target (extracted olk_dom_or4_nk CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 127.7 ps vs 290.5 ps: ratio 0.439: **met**.

Target (extracted olk_dom_ao22_k data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 157.1 ps vs 290.5 ps: ratio 0.541: **met**.

Target (extracted olk_dom_ao22_k CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 167.2 ps vs 290.5 ps: ratio 0.576: **met**.

Target (extracted olk_dom_ao22_nk data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 134.3 ps vs 290.5 ps: ratio 0.462: **met**.

Target (extracted olk_dom_ao22_nk CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 143.3 ps vs 290.5 ps: ratio 0.493: **met**.

