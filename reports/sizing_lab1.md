# lab1 sizing (olkeep/sizing_method.py)

Regenerate (and rewrite the sheets and the CDL W/ng values): `.venv/bin/python -m olkeep.sizing_method lab1 --write`. Schematic bench (olkeep/bench/extracted.py decks on the CDL), mos_tt 27 C, lab load and slews. Method: labs/lab1/README.md. Widths are total um (fingers in brackets).

| cell | kit (its data pin fF, worst ps) | n | h | g1 | g2 | f | LE PMOS um | data | foot | precharge | out PMOS | out NMOS | data->X ps | CLK->X ps | data pin fF | precharge ps | variants |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_ao22_k | sg13g2_or4_1 (3.09, 271.8) | 2 | 11.3 | 0.78 | 0.73 | 2.53 | 2.73 | 0.92 (2) | 2.70 (3) | 0.45 (1) | 3.18 (3) | 0.45 (1) | 113.0 | 120.3 | 1.82 | 284.6 | 24 |
| olk_dom_ao22_nk | sg13g2_or4_1 (3.09, 271.8) | 2 | 11.4 | 0.78 | 0.73 | 2.55 | 2.68 | 0.90 (1) | 2.70 (3) | 0.45 (1) | 3.18 (3) | 0.45 (1) | 101.9 | 107.7 | 2.05 | 283.2 | 24 |

Keepers are not resized (two 0.30 um PMOS in series, L fixed at 0.13 um).
