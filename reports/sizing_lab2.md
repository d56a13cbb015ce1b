# lab2 sizing (olkeep/sizing_method.py)

Regenerate (and rewrite the sheets and the CDL W/ng values): `.venv/bin/python -m olkeep.sizing_method lab2 --write`. Schematic bench (olkeep/bench/extracted.py decks on the CDL), mos_tt 27 C, lab load and slews. Method: labs/lab1/README.md. Widths are total um (fingers in brackets).

| cell | kit (its data pin fF, worst ps) | n | h | g1 | g2 | f | LE PMOS um | data | foot | precharge | out PMOS | out NMOS | data->X ps | CLK->X ps | data pin fF | precharge ps | variants |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_domfl_and2 | sg13g2_and2_1 (2.99, 146.7) | 2 | 11.9 | 0.67 | 0.73 | 2.41 | 2.82 | 0.86 (1) | - | 0.45 (1) | 3.18 (3) | 0.30 (1) | 98.9 | 103.0 | 1.98 | 273.9 | 8 |

Keepers are not resized (two 0.30 um PMOS in series, L fixed at 0.13 um).
