# lab1 sizing (olkeep/sizing_method.py)

Regenerate: `.venv/bin/python -m olkeep.sizing_method lab1 --report` (steps 1-3; `--write` also writes these picks into the sheets, which generator v2 does not take as they are: step 5 below). Schematic bench (olkeep/bench/extracted.py decks on the CDL), mos_tt 27 C, lab load and slews. Method: labs/lab1/README.md. Widths are total um (fingers in brackets).

| cell | kit (its data pin fF, worst ps) | n | h | g1 | g2 | f | LE PMOS um | data | foot | precharge | out PMOS | out NMOS | data->X ps | CLK->X ps | data pin fF | precharge ps | variants |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | sg13g2_and2_1 (2.99, 146.7) | 1 | 11.8 | 0.44 | 0.73 | 1.96 | 3.53 | 0.88 (1) | 3.60 (4) | 0.45 (1) | 4.24 (4) | 0.45 (1) | 75.4 | 83.3 | 1.99 | 288.4 | 24 |
| olk_dom_buf_nk | sg13g2_and2_1 (2.99, 146.7) | 1 | 11.8 | 0.44 | 0.73 | 1.96 | 3.49 | 0.87 (1) | 3.60 (4) | 0.45 (1) | 4.24 (4) | 0.45 (1) | 70.8 | 77.3 | 1.98 | 281.8 | 24 |
| olk_dom_and2_k | sg13g2_and2_1 (2.99, 146.7) | 2 | 11.8 | 0.78 | 0.73 | 2.59 | 2.67 | 0.88 (1) | 2.70 (3) | 0.45 (1) | 3.18 (3) | 0.45 (1) | 108.5 | 114.7 | 1.99 | 272.6 | 24 |
| olk_dom_and2_nk | sg13g2_and2_1 (2.99, 146.7) | 2 | 11.9 | 0.78 | 0.73 | 2.60 | 2.62 | 0.86 (1) | 2.70 (3) | 0.45 (1) | 3.18 (3) | 0.45 (1) | 98.1 | 103.0 | 1.96 | 265.2 | 24 |
| olk_dom_and3_k | sg13g2_and2_1 (2.99, 146.7) | 3 | 11.8 | 1.11 | 0.73 | 3.10 | 2.23 | 0.88 (1) | 2.70 (3) | 0.45 (1) | 3.18 (3) | 0.45 (1) | 140.4 | 146.3 | 1.99 | 285.8 | 24 |
| olk_dom_and3_nk | sg13g2_and2_1 (2.99, 146.7) | 3 | 11.9 | 1.11 | 0.73 | 3.11 | 2.19 | 0.86 (1) | 2.70 (3) | 0.45 (1) | 2.12 (2) | 0.30 (1) | 122.8 | 127.5 | 1.97 | 299.2 | 24 |
| olk_dom_or2_k | sg13g2_or4_1 (3.09, 271.8) | 1 | 11.5 | 0.44 | 0.73 | 1.94 | 3.57 | 0.90 (1) | 2.70 (3) | 0.45 (1) | 4.24 (4) | 0.45 (1) | 80.0 | 88.4 | 2.04 | 297.9 | 24 |
| olk_dom_or2_nk | sg13g2_or4_1 (3.09, 271.8) | 1 | 11.4 | 0.44 | 0.73 | 1.93 | 3.54 | 0.90 (1) | 3.60 (4) | 0.45 (1) | 4.24 (4) | 0.45 (1) | 73.0 | 80.4 | 2.05 | 299.4 | 24 |
| olk_dom_or4_k | sg13g2_or4_1 (3.09, 271.8) | 1 | 11.5 | 0.44 | 0.73 | 1.94 | 3.56 | 0.90 (1) | 1.80 (2) | 0.45 (1) | 3.18 (3) | 0.45 (1) | 92.9 | 103.6 | 2.04 | 299.8 | 24 |
| olk_dom_or4_nk | sg13g2_or4_1 (3.09, 271.8) | 1 | 11.4 | 0.44 | 0.73 | 1.93 | 3.55 | 0.90 (1) | 1.80 (2) | 0.45 (1) | 3.18 (3) | 0.45 (1) | 86.2 | 95.6 | 2.05 | 293.4 | 24 |
| olk_dom_ao22_k | sg13g2_or4_1 (3.09, 271.8) | 2 | 11.5 | 0.78 | 0.73 | 2.56 | 2.70 | 0.90 (1) | 2.70 (3) | 0.45 (1) | 3.18 (3) | 0.45 (1) | 113.1 | 120.0 | 2.03 | 289.6 | 24 |
| olk_dom_ao22_nk | sg13g2_or4_1 (3.09, 271.8) | 2 | 11.4 | 0.78 | 0.73 | 2.55 | 2.68 | 0.90 (1) | 2.70 (3) | 0.45 (1) | 3.18 (3) | 0.45 (1) | 101.9 | 107.7 | 2.05 | 283.2 | 24 |

Keepers are not resized (two 0.30 um PMOS in series, L fixed at 0.13 um).

## Step 5: the sheets on generator v2

`.venv/bin/python -m olkeep.sizing_method lab1 --apply` writes V2_PICKS over the hand sheets; why each cell took its variant (v2 widths, extracted ratios): labs/lab1/README.md. Total um (fingers) per role, as the sheets stand.

| cell | step 5 | data | foot | precharge | out PMOS | out NMOS |
|---|---|---|---|---|---|---|
| olk_dom_buf_k | pc 0.45, nx 0.45, foot 2.7, px 3.18 | 0.90 (1) | 2.70 (3) | 0.45 (1) | 3.18 (3) | 0.45 (1) |
| olk_dom_buf_nk | pc 0.45, nx 0.45, foot 1.8, px 3.18 | 0.90 (1) | 1.80 (2) | 0.45 (1) | 3.18 (3) | 0.45 (1) |
| olk_dom_and2_k | pc 0.45, nx 0.45, foot 2.7, px 3.18 | 0.90 (1) | 2.70 (3) | 0.45 (1) | 3.18 (3) | 0.45 (1) |
| olk_dom_and2_nk | hand sheet | 0.90 (1) | 0.90 (1) | 0.60 (1) | 2.12 (2) | 0.60 (1) |
| olk_dom_and3_k | pc 0.45, nx 0.45 | 0.90 (1) | 0.90 (1) | 0.45 (1) | 2.12 (2) | 0.45 (1) |
| olk_dom_and3_nk | hand sheet | 0.90 (1) | 0.90 (1) | 0.60 (1) | 2.12 (2) | 0.60 (1) |
| olk_dom_or2_k | hand sheet | 0.90 (1) | 0.90 (1) | 0.60 (1) | 2.12 (2) | 0.60 (1) |
| olk_dom_or2_nk | hand sheet | 0.90 (1) | 0.90 (1) | 0.60 (1) | 2.12 (2) | 0.60 (1) |
| olk_dom_or4_k | hand sheet | 0.90 (1) | 0.90 (1) | 0.60 (1) | 2.12 (2) | 0.60 (1) |
| olk_dom_or4_nk | hand sheet | 0.90 (1) | 0.90 (1) | 0.60 (1) | 2.12 (2) | 0.60 (1) |
| olk_dom_ao22_k | hand sheet | 0.90 (1) | 0.90 (1) | 0.60 (1) | 2.12 (2) | 0.60 (1) |
| olk_dom_ao22_nk | hand sheet | 0.90 (1) | 0.90 (1) | 0.60 (1) | 2.12 (2) | 0.60 (1) |
