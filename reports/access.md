# Block-router access of the reference cells

Measured by `python -m olkeep.access --report` (olkeep/access.py) on the built reference
cells (`olkeep.build.build_lab`, labs 1-6) and, as baselines only, on kit cells read from
the kit GDS. From the kit tech LEF: Metal2 tracks vertical, pitch 0.48, offset 0.0, width 0.2; Metal1 tracks horizontal, pitch 0.42, offset 0.0; candidate vias: the single-cut DEFAULT Via1 definitions (Via1_XX, Via1_XX_s, Via1_XY, Via1_XY_s, Via1_YX, Via1_YX_s, Via1_YY, Via1_YY_s, Via1_s).

An on-track access point is a (Metal2 track x, Metal1 track y) where one of those vias has its
Metal1 enclosure inside the pin shape, no other Metal1 within M1.b (0.18), no Metal2 of another
net within M2.b (0.21) of its Metal2 enclosure and no other Via1 within V1.b (0.22).
A narrow pin fits no via's Metal1 enclosure anywhere. A Metal2 track over the cell
(boundary edges included) is blocked when a 0.2 um wire on it, over the row height, comes
within M2.b of the cell's Metal2. Aims (issue 12): every signal pin at least one point, most two;
no Metal2 in lab 1 and lab 2 cells; no cell blocks more than 20 % of its tracks.

## Totals

- reference cells (built): 17 cells, 80 signal pins, 90 on-track points, 22 pins with none, 11 narrow, 32 with two or more; 4 use Metal2; 4 block more than 20 % of the Metal2 tracks
- kit baselines: 7 cells, 25 signal pins, 34 on-track points, 4 pins with none, 0 narrow, 9 with two or more; 0 use Metal2; 0 block more than 20 % of the Metal2 tracks
- lab 1 and 2 references: 13 cells, 60 signal pins, 88 on-track points, 4 pins with none, 4 narrow, 32 with two or more; 0 use Metal2; 0 block more than 20 % of the Metal2 tracks

## Reference cells

| lab | cell | sites | signal pins | on-track points | pins with none | narrow pins | Metal2 % area | Metal2 tracks blocked | points per pin (* narrow) |
|---|---|---|---|---|---|---|---|---|---|
| lab1 | olk_dom_buf_k | 10 | 3 | 5 | 0 | 0 | 0.0 | 0/11 (0 %) | A 2, CLK 2, X 1 |
| lab1 | olk_dom_buf_nk | 7 | 3 | 3 | 1 | 1 | 0.0 | 0/8 (0 %) | A 1, CLK 0*, X 2 |
| lab1 | olk_dom_and2_k | 11 | 4 | 7 | 0 | 0 | 0.0 | 0/12 (0 %) | A 2, B 1, CLK 2, X 2 |
| lab1 | olk_dom_and2_nk | 6 | 4 | 5 | 1 | 1 | 0.0 | 0/7 (0 %) | A 2, B 2, CLK 0*, X 1 |
| lab1 | olk_dom_and3_k | 9 | 5 | 6 | 0 | 0 | 0.0 | 0/10 (0 %) | A 1, B 1, C 1, CLK 1, X 2 |
| lab1 | olk_dom_and3_nk | 7 | 5 | 8 | 0 | 0 | 0.0 | 0/8 (0 %) | A 1, B 2, C 2, CLK 2, X 1 |
| lab1 | olk_dom_or2_k | 9 | 4 | 6 | 0 | 0 | 0.0 | 0/10 (0 %) | A 2, B 2, CLK 1, X 1 |
| lab1 | olk_dom_or2_nk | 7 | 4 | 5 | 1 | 1 | 0.0 | 0/8 (0 %) | A 1, B 0*, CLK 2, X 2 |
| lab1 | olk_dom_or4_k | 11 | 6 | 8 | 1 | 1 | 0.0 | 0/12 (0 %) | A 2, B 1, C 1, CLK 0*, D 2, X 2 |
| lab1 | olk_dom_or4_nk | 9 | 6 | 10 | 0 | 0 | 0.0 | 0/10 (0 %) | A 2, B 2, C 2, CLK 1, D 2, X 1 |
| lab1 | olk_dom_ao22_k | 10 | 6 | 9 | 0 | 0 | 0.0 | 0/11 (0 %) | A1 2, A2 1, B1 2, B2 1, CLK 1, X 2 |
| lab1 | olk_dom_ao22_nk | 8 | 6 | 9 | 0 | 0 | 0.0 | 0/9 (0 %) | A1 2, A2 2, B1 2, B2 1, CLK 1, X 1 |
| lab2 | olk_domfl_and2 | 8 | 4 | 7 | 0 | 0 | 0.0 | 0/9 (0 %) | A 2, B 2, CLKD 2, X 1 |
| lab3 | olk_dr_mux2 | 18 | 9 | 0 | 9 | 4 | 21.6 | 17/19 (89 %) | A0 0*, A0_N 0, A1 0*, A1_N 0*, CLK 0*, S 0, S_N 0, X 0, X_N 0 |
| lab4 | olk_c2mos_latch | 7 | 3 | 2 | 1 | 1 | 10.1 | 4/8 (50 %) | CLK 1, D 0*, Q 1 |
| lab4 | olk_tspc_dff | 8 | 3 | 0 | 3 | 1 | 11.6 | 8/9 (89 %) | CLK 0, D 0*, Q 0 |
| lab5 | olk_se10_dff | 9 | 5 | 0 | 5 | 1 | 14.2 | 8/10 (80 %) | CLK 0*, CLK_N 0, D 0, Q 0, Q_N 0 |

Not built (no layout to measure): olk_dr_xor2 (lab3, RouteError: v2: olk_dr_xor2: no placement model routes (every model refused; 42 of 42 units): [('ST', 13, 'poly'), ('ST', 13, 'poly'), ('ST', 13, 'poly'), ('T', None, 'minimum width not proven: model T, UNKNOWN at 13 sites (deterministic budget 20 per width, 28.1648 per model)'), ('C', None, 'minimum width not prov / v1: olk_dr_xor2 (v1, 2 extra columns): olk_dr_xor2: z3 found none within its limits), olk_tgms_dff (lab5, RouteError: v2: olk_tgms_dff: no placement model routes (every model refused; 42 of 42 units): [('ST', 10, "olk_tgms_dff: no routing exists), olk_lp16_dff (lab5, RouteError: v2: olk_lp16_dff: no placement model routes (work budget spent; 42 of 42 units): [('T', None, 'minimum width not proven: model T, UNKNOWN at 11 sites (deterministic budget 20 per width, 30 per model)'), ('S', 10, 'poly'), ('S', None, 'work budget of 42 units spent')] / v1: olk_lp16_dff (v1, 2 extra columns): olk_lp16_dff: z3 found none within its limits), olk_ppi18_dff (lab5, RouteError: v2: olk_ppi18_dff: no placement model routes (work budget spent; 42 of 42 units): [('ST', None, 'minimum width not proven: model ST, UNKNOWN at 12 sites (deterministic budget 20 per width, 30 per model)'), ('T', None, 'minimum width not proven: model T, UNKNOWN at 12 sites (deterministic budget 20 per w / v1: olk_ppi18_dff (v1, 2 extra columns): olk_ppi18_dff: no routing exists), olk_crsa_dff (lab6, RouteError: v2: olk_crsa_dff: no placement model routes (work budget spent; 42.04 of 42 units): [('ST', None, 'minimum width not proven: model ST, UNKNOWN at 16 sites (deterministic budget 20 per width, 30 per model)'), ('S', None, 'minimum width not proven: model S, UNKNOWN at 16 sites (deterministic budget 20 per / v1: olk_crsa_dff (v1, 2 extra columns): olk_crsa_dff: no routing exists).

## Kit cells (baselines, kit GDS)

| lab | cell | sites | signal pins | on-track points | pins with none | narrow pins | Metal2 % area | Metal2 tracks blocked | points per pin (* narrow) |
|---|---|---|---|---|---|---|---|---|---|
| kit | sg13g2_inv_1 | 3 | 2 | 7 | 0 | 0 | 0.0 | 0/4 (0 %) | A 1, Y 6 |
| kit | sg13g2_and2_1 | 5 | 3 | 4 | 0 | 0 | 0.0 | 0/6 (0 %) | A 1, B 1, X 2 |
| kit | sg13g2_or4_1 | 8 | 5 | 3 | 3 | 0 | 0.0 | 0/9 (0 %) | A 0, B 0, C 0, D 1, X 2 |
| kit | sg13g2_xor2_1 | 8 | 3 | 3 | 1 | 0 | 0.0 | 0/9 (0 %) | A 1, B 2, X 0 |
| kit | sg13g2_mux2_1 | 10 | 4 | 6 | 0 | 0 | 0.0 | 0/11 (0 %) | A0 1, A1 2, S 1, X 2 |
| kit | sg13g2_dfrbp_1 | 29 | 5 | 7 | 0 | 0 | 0.0 | 0/30 (0 %) | CLK 1, D 2, Q 2, Q_N 1, RESET_B 1 |
| kit | sg13g2_dlhq_1 | 17 | 3 | 4 | 0 | 0 | 0.0 | 0/18 (0 %) | D 1, GATE 1, Q 2 |
