# Reference cell widths

Command: `.venv/bin/python -m olkeep.check lab1 lab2 lab3 lab4 lab5 lab6 --report` (`make lab1` ... builds and checks one lab). Times are wall seconds on the machine that ran it; a cached cell counts 0 in the build time.

Models (olkeep/place.py, reports/placement.md): ST split gates + tight stacks, T tight stacks, S split gates, C one gate net per column, all nodes contacted. A cell is built from the richest model whose proven-minimum placements route; 'proven optimum' is that model's; a model whose proof its deterministic budget leaves UNKNOWN is refused, never claimed optimal. v2 routes poly and Metal1; in labs 3-6 a placement Metal1 alone does not route gets a second try with short vertical Metal2 wires (olkeep/route_m2.py). Model v1 is the old slot generator (olkeep/v1, Metal1 + Metal2), used for cells of labs 3-6 that v2 cannot build, at v1's proven optimum (widened by gate columns only where that does not route). Every build is bounded by a work budget (olkeep/effort.py; `effort` = units used, about CPU seconds), `cpu s` is the measured CPU time of the cell's build process.

## lab1

Stage wall times: build 7.4 s, one kit DRC run for all cells in all arrangements 35.7 s, DRC+LVS stage 48.7 s. Kit static neighbours (sites): sg13g2_and2_1 5, sg13g2_or4_1 8.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | 7 | T | 7 | ST 6: poly test x3 | 0.702 | 10.4 | 8.0 | 12.95 | 0 | clean | match |
| olk_dom_buf_nk | 5 | ST | 5 | - | 0.113 | 5.01 | 3.92 | 5.89 | 0 | clean | match |
| olk_dom_and2_k | 8 | T | 8 | ST 6: poly test x3 | 2.222 | 6.7 | 5.49 | 10.5 | 0 | clean | match |
| olk_dom_and2_nk | 6 | T | 6 | ST 5: poly test x2 | 0.244 | 5.89 | 4.85 | 7.19 | 0 | clean | match |
| olk_dom_and3_k | 9 | T | 9 | ST 6: poly test x3 | 6.928 | 5.68 | 9.2 | 14.58 | 0 | clean | match |
| olk_dom_and3_nk | 7 | T | 7 | ST 6: poly test x3 | 0.476 | 13.91 | 10.14 | 15.88 | 0 | clean | match |
| olk_dom_or2_k | 9 | C | 9 | ST 6: poly test x3; T 8: router: no routing x1; S 7: poly test x3 | 3.698 | 12.04 | 13.34 | 26.34 | 0 | clean | match |
| olk_dom_or2_nk | 7 | C | 7 | ST 6: router: no routing x1; T 6: router: no routing x1; S 6: poly test x3 | 0.21 | 5.48 | 18.37 | 23.48 | 0 | clean | match |
| olk_dom_or4_k | 11 | C | 11 | ST 8: poly test x3; T 10: poly test x1; T 10: router: no routing x1; S 8: poly test x3 | 4.737 | 10.33 | 39.22 | 54.32 | 0 | clean | match |
| olk_dom_or4_nk | 9 | T | 9 | ST 8: poly test x3 | 4.014 | 9.65 | 9.31 | 17.88 | 0 | clean | match |
| olk_dom_ao22_k | 10 | T | 10 | ST 7: poly test x3 | 12.205 | 12.08 | 18.3 | 28.21 | 0 | clean | match |
| olk_dom_ao22_nk | 8 | T | 8 | ST 7: poly test x3 | 1.667 | 7.02 | 6.24 | 11.77 | 0 | clean | match |

## lab2

Stage wall times: build 1.9 s, one kit DRC run for all cells in all arrangements 11.9 s, DRC+LVS stage 11.9 s. Kit static neighbours (sites): -.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_domfl_and2 | 8 | T | 8 | ST 6: poly test x3 | 1.746 | 13.32 | 9.68 | 17.04 | 0 | clean | match |

## lab3

Stage wall times: build 2.5 s, one kit DRC run for all cells in all arrangements 12.0 s, DRC+LVS stage 12.0 s. Kit static neighbours (sites): sg13g2_xor2_1 8, sg13g2_mux2_1 10.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dr_xor2 | - | - | - | not built: RouteError: v2: olk_dr_xor2: no placement model routes (every model refused; 42 of 42 units): [('ST', 13, 'poly'), ('ST', 13, 'poly'), ('ST', 13, 'poly'), ('T', None, 'minimum width not proven: model T, UNKNOWN at 13 sites (deterministic budget 10 per width, 15 per model)'), ('C', 16, "olk_dr_xor2: no routing exist / v1: olk_dr_xor2 (v1, 2 extra columns): olk_dr_xor2: z3 found none within its limi | | | | 210.37 | | | |
| olk_dr_mux2 | 18 | v1 | 16 | - | 7.721 | 30.47 | 36.64 | 135.94 | 6 | clean | match |

## lab4

Stage wall times: build 2.5 s, one kit DRC run for all cells in all arrangements 12.1 s, DRC+LVS stage 12.1 s. Kit static neighbours (sites): sg13g2_dlhq_1 (latch), sg13g2_dfrbp_1 29.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_c2mos_latch | 7 | T | 7 | ST 6: poly test x3; T 7: router: no routing x1 | 0.905 | 27.44 | 19.1 | 31.59 | 3 | clean | match |
| olk_tspc_dff | 8 | ST | 8 | ST 8: poly test x2; ST 8: router: no routing x1 | 7.232 | 23.23 | 17.15 | 33.13 | 4 | clean | match |

## lab5

Stage wall times: build 4.0 s, one kit DRC run for all cells in all arrangements 11.8 s, DRC+LVS stage 11.8 s. Kit static neighbours (sites): sg13g2_dfrbp_1 29.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_tgms_dff | - | - | - | not built: RouteError: v2: olk_tgms_dff: no placement model routes (work budget spent; 42 of 42 units): [('ST', 10, "olk_tgms_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 's1', 's3']"), ('ST', 10, "metal2: olk_tgms_dff: z3 found none within its limits for nets ['CLK', 'CLK_N', 'D' / v1: olk_tgms_dff (v1, 2 extra columns): olk_tgms_dff: no routing exists for nets  | | | | 150.99 | | | |
| olk_se10_dff | 9 | ST | 9 | ST 9: router: no routing x1 | 4.709 | 15.84 | 11.23 | 23.98 | 5 | clean | match |
| olk_lp16_dff | - | - | - | not built: RouteError: v2: olk_lp16_dff: no placement model routes (work budget spent; 42.02 of 42 units): [('T', None, 'minimum width not proven: model T, UNKNOWN at 10 sites (deterministic budget 10 per width, 15 per model)'), ('S', 10, "olk_lp16_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', / v1: olk_lp16_dff (v1, 2 extra columns): olk_lp16_dff: z3 found none within its li | | | | 151.02 | | | |
| olk_ppi18_dff | - | - | - | not built: RouteError: v2: olk_ppi18_dff: no placement model routes (every model refused; 40 of 42 units): [('ST', None, 'minimum width not proven: model ST, UNKNOWN at 12 sites (deterministic budget 10 per width, 15 per model)'), ('T', None, 'minimum width not proven: model T, UNKNOWN at 12 sites (deterministic budget 10 per / v1: olk_ppi18_dff (v1, 2 extra columns): olk_ppi18_dff: no routing exists for net | | | | 122.66 | | | |

## lab6

Stage wall times: build 2.0 s, one kit DRC run for all cells in all arrangements 0 s, DRC+LVS stage 0.0 s. Kit static neighbours (sites): sg13g2_dfrbp_1 29.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_crsa_dff | - | - | - | not built: RouteError: v2: olk_crsa_dff: no placement model routes (every model refused; 40 of 42 units): [('ST', None, 'minimum width not proven: model ST, UNKNOWN at 16 sites (deterministic budget 10 per width, 15 per model)'), ('T', None, 'minimum width not proven: model T, UNKNOWN at 16 sites (deterministic budget 10 per  / v1: olk_crsa_dff (v1, 2 extra columns): olk_crsa_dff: no routing exists for nets  | | | | 113.94 | | | |
