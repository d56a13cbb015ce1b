# lab1 on the extracted bench

Regenerate: `make lab1-report` (= `.venv/bin/python -m olkeep.bench.extracted --report lab1`).
Extraction: klayout-pex 2.5D, `--pdk ihp-sg13g2`, RC unless kpex's check fails (then CC; column `pex`).
Bench (olkeep/bench/extracted.py): inputs and clock through the kit's sg13g2_inv_1 from 96.6 ps (20-80) ramps, 23.4 fF on X. Delay: CLK pin 50 % -> X 50 %, worst minimal evaluating vector; precharge CLK fall -> X fall. Energy per 2 ns cycle from the cell's VDD (load included): output staying low / switching; leakage of a copy held in precharge (kit cells: inputs low) by DC sources. Hold: CLK high, inputs at input_noise_mV DC, margin = dyn - VM of the output inverter (measured at the corner) at half the low-clock period. Setup: inputs reach 50 % setup_ps (measured at the pins) before CLK; evaluate must happen, and a late-falling input must not discharge dyn (margin = min dyn - VM). Kit cells: worst sensitised arc (rise / fall), energy of one input toggle cycle.

| cell | netlist | pex | eval ps tt27 | pre ps | E low fJ | E sw fJ | leak nW | hold mV ss125 (window ns) | setup mV ff-40 (arrival ps) | eval ps tt150 | hold mV ss150 | setup mV ff150 | fails |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | extracted | RC | 100.9 | 295.6 | 0.14 | 64.3 | 0.22 | 515 (10000) | 477 (60/65) | 102.9 | 507 | 430 |  |
| olk_dom_buf_nk | extracted | RC | 96.3 | 278.0 | 0.11 | 58.8 | 0.20 | 54 (850) | 467 (57/60) | 98.9 | -124 | 420 |  |
| olk_dom_and2_k | extracted | RC | 134.6 | 312.4 | 0.00 | 67.0 | 0.21 | 515 (10000) | 472 (63/68) | 139.4 | 508 | 426 |  |
| olk_dom_and2_nk | extracted | RC | 133.1 | 190.7 | 0.02 | 54.9 | 0.15 | 28 (3950) | 500 (57/57) | 140.4 | -273 | 476 |  |
| olk_dom_and3_k | extracted | RC | 187.1 | 266.1 | 0.01 | 61.2 | 0.15 | 535 (20000) | 480 (56/57) | 199.0 | 529 | 446 |  |
| olk_dom_and3_nk | extracted | RC | 160.7 | 199.7 | 0.02 | 56.4 | 0.15 | 27 (7750) | 492 (57/58) | 169.4 | -226 | 467 |  |
| olk_dom_or2_k | extracted | RC | 128.4 | 198.9 | 0.03 | 59.7 | 0.16 | 552 (10000) | 516 (53/55) | 135.7 | 547 | 491 |  |
| olk_dom_or2_nk | extracted | RC | 114.4 | 190.0 | 0.05 | 54.5 | 0.15 | 23 (475) | 507 (55/56) | 119.9 | -284 | 482 |  |
| olk_dom_or4_k | extracted | RC | 143.0 | 223.1 | 0.02 | 63.7 | 0.17 | 552 (10000) | 519 (54/54) | 151.6 | 547 | 494 |  |
| olk_dom_or4_nk | extracted | RC | 127.2 | 214.3 | 0.08 | 58.3 | 0.16 | 21 (295) | 509 (54/54) | 134.1 | -311 | 483 |  |
| olk_dom_ao22_k | extracted | RC | 165.5 | 210.6 | 0.02 | 62.3 | 0.16 | 552 (10000) | 515 (57/57) | 175.2 | 547 | 490 |  |
| olk_dom_ao22_nk | extracted | RC | 144.5 | 203.1 | 0.04 | 56.6 | 0.15 | 28 (2200) | 501 (57/57) | 151.4 | -385 | 477 |  |
| olk_dom_buf_k | schematic | - | 86.5 | 258.4 | 0.08 | 58.8 | 0.22 | 515 (10000) | 479 (59/62) | 88.2 | 507 | 433 |  |
| olk_dom_buf_nk | schematic | - | 82.4 | 243.4 | 0.07 | 54.5 | 0.20 | 11 (850) | 469 (57/58) | 84.6 | -305 | 423 |  |
| olk_dom_and2_k | schematic | - | 113.8 | 273.6 | 0.02 | 60.9 | 0.21 | 515 (10000) | 478 (61/63) | 118.5 | 508 | 433 |  |
| olk_dom_and2_nk | schematic | - | 123.4 | 179.1 | 0.02 | 52.8 | 0.15 | 4 (3950) | 509 (57/57) | 130.8 | -425 | 484 |  |
| olk_dom_and3_k | schematic | - | 168.7 | 248.7 | -0.00 | 58.3 | 0.15 | 535 (20000) | 496 (56/55) | 182.2 | 529 | 462 |  |
| olk_dom_and3_nk | schematic | - | 148.5 | 189.2 | 0.02 | 54.7 | 0.15 | 3 (7750) | 509 (57/57) | 159.0 | -362 | 484 |  |
| olk_dom_or2_k | schematic | - | 118.3 | 184.6 | 0.02 | 56.8 | 0.16 | 552 (10000) | 518 (55/55) | 125.5 | 547 | 493 |  |
| olk_dom_or2_nk | schematic | - | 106.9 | 179.7 | 0.02 | 52.9 | 0.15 | 6 (475) | 511 (55/55) | 112.5 | -368 | 487 |  |
| olk_dom_or4_k | schematic | - | 131.8 | 209.3 | 0.01 | 60.8 | 0.17 | 552 (10000) | 520 (55/55) | 140.8 | 547 | 495 |  |
| olk_dom_or4_nk | schematic | - | 119.5 | 204.5 | 0.02 | 56.6 | 0.16 | 4 (295) | 514 (55/55) | 126.9 | -386 | 489 |  |
| olk_dom_ao22_k | schematic | - | 150.5 | 195.9 | 0.01 | 59.1 | 0.16 | 552 (10000) | 517 (57/57) | 161.0 | 547 | 492 |  |
| olk_dom_ao22_nk | schematic | - | 132.1 | 191.0 | 0.02 | 54.7 | 0.15 | 6 (2200) | 511 (57/57) | 140.1 | -506 | 486 |  |
| sg13g2_and2_1 | extracted | RC | 154.6 / 128.4 | - | - | 48.5 | 0.12 | - (-) | - (-/-) | 161.9 | - | - |  |
| sg13g2_and2_1 | schematic | - | 146.7 / 121.6 | - | - | 47.2 | 0.12 | - (-) | - (-/-) | 154.1 | - | - |  |
| sg13g2_or4_1 | extracted | RC | 152.8 / 290.5 | - | - | 54.9 | 0.22 | - (-) | - (-/-) | 161.7 | - | - |  |
| sg13g2_or4_1 | schematic | - | 144.6 / 271.8 | - | - | 53.6 | 0.22 | - (-) | - (-/-) | 153.7 | - | - |  |

## Keeper lesson (ss 125 C)

| no-keeper cell | margin at own period mV | dyn reaches VM after ns | margin at keeper twin's period mV |
|---|---|---|---|
| olk_dom_buf_nk | 54 | 1281 | -678 |
| olk_dom_and2_nk | 28 | 4962 | -418 |
| olk_dom_and3_nk | 27 | 9619 | -426 |
| olk_dom_or2_nk | 23 | 573 | -644 |
| olk_dom_or4_nk | 21 | 342 | -646 |
| olk_dom_ao22_nk | 28 | 2632 | -639 |

## Against the kit (extracted, tt 27 C)

Each cell on the bench above beside its kit counterpart (AND2/AND3/BUF: sg13g2_and2_1, OR2/OR4/AO22: sg13g2_or4_1), equal load (23.4 fF) and slews. data->X: one data pin rises 300 ps after the clock's driver edge (CLK already high, the other inputs already at their enabling levels: the delay inside a domino chain), pin 50 % -> X 50 %, worst pin. CLK->X: as above (the first stage of a chain). Kit: its worst sensitised arc, rise or fall. Equal data-input capacitance is checked, not scaled: data pin fF = the charge the pin takes from its driver over 600 ps of its rising edge in that arc / VDD (Miller included), worst pin of each cell; a ratio counts only when ours is at most the kit's. Energy: cell VDD per 2 ns cycle, load included (data-arc cycle, CLK-arc cycle; kit: one input toggle cycle). The clock pin's capacitance (its driver's energy is C V^2 per cycle) is beside it.

| cell | kit | data->X ps (late pin) | CLK->X ps | kit worst ps | data / kit | CLK / kit | data pin fF (ours / kit) | CLK pin fF | E data cycle fJ | E CLK cycle fJ | kit E toggle fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | sg13g2_and2_1 | 90.7 (A) | 100.9 | 154.6 | 0.59 | 0.65 | 2.33 / 3.54 | 6.94 | 64.8 | 64.3 | 48.5 |
| olk_dom_buf_nk | sg13g2_and2_1 | 88.5 (A) | 96.3 | 154.6 | 0.57 | 0.62 | 2.41 / 3.54 | 5.26 | 59.8 | 58.8 | 48.5 |
| olk_dom_and2_k | sg13g2_and2_1 | 125.2 (B (A=1)) | 134.6 | 154.6 | 0.81 | 0.87 | 2.34 / 3.54 | 7.18 | 67.5 | 67.0 | 48.5 |
| olk_dom_and2_nk | sg13g2_and2_1 | 128.8 (B (A=1)) | 133.1 | 154.6 | 0.83 | 0.86 | 2.55 / 3.54 | 3.30 | 55.8 | 54.9 | 48.5 |
| olk_dom_and3_k | sg13g2_and2_1 | 181.4 (C (A=1 B=1)) | 187.1 | 154.6 | 1.17 | 1.21 | 2.60 / 3.54 | 3.13 | 61.9 | 61.2 | 48.5 |
| olk_dom_and3_nk | sg13g2_and2_1 | 156.0 (C (A=1 B=1)) | 160.7 | 154.6 | 1.01 | 1.04 | 2.47 / 3.54 | 3.29 | 57.2 | 56.4 | 48.5 |
| olk_dom_or2_k | sg13g2_or4_1 | 117.5 (A (B=0)) | 128.4 | 290.5 | 0.40 | 0.44 | 2.57 / 3.49 | 3.45 | 60.1 | 59.7 | 54.9 |
| olk_dom_or2_nk | sg13g2_or4_1 | 106.0 (A (B=0)) | 114.4 | 290.5 | 0.36 | 0.39 | 2.42 / 3.49 | 3.38 | 55.1 | 54.5 | 54.9 |
| olk_dom_or4_k | sg13g2_or4_1 | 129.1 (A (B=0 C=0 D=0)) | 143.0 | 290.5 | 0.44 | 0.49 | 2.51 / 3.49 | 3.42 | 64.0 | 63.7 | 54.9 |
| olk_dom_or4_nk | sg13g2_or4_1 | 115.7 (C (A=0 B=0 D=0)) | 127.2 | 290.5 | 0.40 | 0.44 | 2.61 / 3.49 | 3.25 | 59.3 | 58.3 | 54.9 |
| olk_dom_ao22_k | sg13g2_or4_1 | 154.7 (B2 (A1=0 A2=0 B1=1)) | 165.5 | 290.5 | 0.53 | 0.57 | 2.45 / 3.49 | 3.36 | 62.7 | 62.3 | 54.9 |
| olk_dom_ao22_nk | sg13g2_or4_1 | 136.0 (A2 (A1=1 B1=0 B2=0)) | 144.5 | 290.5 | 0.47 | 0.50 | 2.63 / 3.49 | 3.44 | 57.5 | 56.6 | 54.9 |

Target (extracted olk_dom_buf_k data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 90.7 ps vs 154.6 ps: ratio 0.587: **met**.

Target (extracted olk_dom_buf_k CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 100.9 ps vs 154.6 ps: ratio 0.653: **met**.

Target (extracted olk_dom_buf_nk data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 88.5 ps vs 154.6 ps: ratio 0.573: **met**.

Target (extracted olk_dom_buf_nk CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 96.3 ps vs 154.6 ps: ratio 0.623: **met**.

Target (extracted olk_dom_and2_k data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 125.2 ps vs 154.6 ps: ratio 0.810: **NOT met**.

Target (extracted olk_dom_and2_k CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 134.6 ps vs 154.6 ps: ratio 0.871: **met**.

Target (extracted olk_dom_and2_nk data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 128.8 ps vs 154.6 ps: ratio 0.834: **NOT met**.

Target (extracted olk_dom_and2_nk CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 133.1 ps vs 154.6 ps: ratio 0.861: **met**.

Target (extracted olk_dom_and3_k data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 181.4 ps vs 154.6 ps: ratio 1.174: **NOT met**.

Target (extracted olk_dom_and3_k CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 187.1 ps vs 154.6 ps: ratio 1.210: **NOT met**.

Target (extracted olk_dom_and3_nk data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 156.0 ps vs 154.6 ps: ratio 1.009: **NOT met**.

Target (extracted olk_dom_and3_nk CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C): 160.7 ps vs 154.6 ps: ratio 1.040: **NOT met**.

Target (extracted olk_dom_or2_k data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 117.5 ps vs 290.5 ps: ratio 0.404: **met**.

Target (extracted olk_dom_or2_k CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 128.4 ps vs 290.5 ps: ratio 0.442: **met**.

Target (extracted olk_dom_or2_nk data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 106.0 ps vs 290.5 ps: ratio 0.365: **met**.

Target (extracted olk_dom_or2_nk CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 114.4 ps vs 290.5 ps: ratio 0.394: **met**.

Target (extracted olk_dom_or4_k data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 129.1 ps vs 290.5 ps: ratio 0.444: **met**.

Target (extracted olk_dom_or4_k CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 143.0 ps vs 290.5 ps: ratio 0.492: **met**.

Target (extracted olk_dom_or4_nk data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 115.7 ps vs 290.5 ps: ratio 0.398: **met**.

Target (extracted olk_dom_or4_nk CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 127.2 ps vs 290.5 ps: ratio 0.438: **met**.

Target (extracted olk_dom_ao22_k data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 154.7 ps vs 290.5 ps: ratio 0.532: **met**.

Target (extracted olk_dom_ao22_k CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 165.5 ps vs 290.5 ps: ratio 0.570: **met**.

Target (extracted olk_dom_ao22_nk data->X <= 0.6 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 136.0 ps vs 290.5 ps: ratio 0.468: **met**.

Target (extracted olk_dom_ao22_nk CLK->X <= 0.9 x extracted sg13g2_or4_1 worst arc at equal data-input capacitance, tt 27 C): 144.5 ps vs 290.5 ps: ratio 0.497: **met**.

