# Stubs and abutment DRC

Stub = `olkeep.frame.draw_frame` only (prBoundary 189/4, Metal1 rails 8/0 + pin 8/2 with
VSS/VDD text on 8/25, P+ substrate tie and N+ well tie with one contact per site, lower and
upper pSD, NWell), width = `place(load_cell(lab, cell)).sites`.

    .venv/bin/python -m olkeep.stub lab1          # build/stubs/<cell>.gds for every lab1 cell
    .venv/bin/python -m pytest -q -s -n 4 tests/test_stubs.py tests/test_template.py

Every check GDS (olkeep/arrange.py) holds 8 arrangements per cell, 6 um apart: alone;
sg13g2_inv_1 left / right; sg13g2_dfrbp_1 left / right; cell|cell|cell; two mirrored rows
sharing VDD; and two sharing VSS. Both row pairs are `inv|cell|dff|cell` over `cell|dff|cell|inv`.
The check GDS is flattened, and kit.run_drc runs the kit deck in flat mode, so every marker is in top-cell coordinates.
A violation that falls outside every arrangement raises an error.

## DRC time (kit run_drc.py --no_density, deep mode, measured 16 Dec 2026)

| run | cells | arrangements | wall s | s per cell |
|---|---|---|---|---|
| `check_cell` on one 5-site stub | 1 | 8 | 22.9 | 22.9 |
| batch: stubs of 1..30 sites + 4 damaged frames | 34 | 272 | 45.0 | 1.3 |
| batch: all 22 lab stubs (labs 1-6) at placer widths | 22 | 176 | 36.3 | 1.65 |
| kit sg13g2_fill_1 alone (reference) | 1 | 1 | 7.9 | |

The whole `tests/test_stubs.py` makes two DRC runs, whether or not xdist is used, because the
workers share one result per run under a file lock. With `-n 4` it takes 135 s, and about 50 s
of that is the placer proving 22 widths.

## Results
- Stubs of 2..30 sites and every lab stub (widths 7..23 sites): 0 violations in all 8 arrangements.
- A 1-site stub alone: pSD.k (0.62 x 0.36 um = 0.223 < 0.25 um^2). Kit sg13g2_fill_1 alone
  shows exactly the same flag. The 1-site stub is clean in every abutment arrangement. No lab cell is 1 site wide.
- Damaged frames. The kit DRC catches each one:
  - VDD rail 0.05 short at each end: M1.b in the side and self abutments, and clean alone.
  - NWell bottom 0.45 lower: NW.d next to kit cells and in the mirrored rows, and clean alone.
  - Well-tie strip 0.1 short at each end: Act.b in the abutments (and Cnt.c).
  - NWell edges moved 0.1 in: NW.e.
- The kit DRC does **not** catch these, even when abutted: a 0.40 rail, or the NWell bottom moved
  0.1 up. No rule covers such steps. `tests/test_template.py` catches them instead, by measuring
  the frame against template.py.
