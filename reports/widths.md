# Reference cell widths

Command: `.venv/bin/python -m olkeep.check lab1 lab2 lab3 lab4 lab5 lab6 --report` (`make lab1` ... builds and checks one lab). Times are wall seconds on the machine that ran it; a cached cell counts 0 in the build time.

Models (olkeep/place.py, reports/placement.md): ST split gates + tight stacks, T tight stacks, S split gates, C one gate net per column, all nodes contacted. A cell is built from the richest model whose proven-minimum placements route; 'proven optimum' is that model's; a model whose proof its deterministic budget leaves UNKNOWN is refused, never claimed optimal. v2 routes poly and Metal1; in labs 3-6 a placement Metal1 alone does not route gets a second try with short vertical Metal2 wires (olkeep/route_m2.py). Model v1 is the old slot generator (olkeep/v1, Metal1 + Metal2), used for cells of labs 3-6 that v2 cannot build, at v1's proven optimum (widened by gate columns only where that does not route). Every build is bounded by a work budget (olkeep/effort.py; `effort` = units used, about CPU seconds), `cpu s` is the measured CPU time of the cell's build process.

## lab1

Stage wall times: build 2.7 s, one kit DRC run for all cells in all arrangements 18.7 s, DRC+LVS stage 18.8 s. Kit static neighbours (sites): sg13g2_and2_1 5, sg13g2_or4_1 8.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | 10 | T | 10 | ST 8: poly test x3 | 12.943 | 25.31 | 16.98 | 30.95 | 0 | clean | match |
| olk_dom_buf_nk | 7 | ST | 7 | ST 7: poly test x2 | 1.08 | 15.44 | 11.73 | 15.4 | 0 | clean | match |
| olk_dom_and2_k | 11 | T | 11 | ST 8: poly test x3 | 23.066 | 28.68 | 34.33 | 46.79 | 0 | clean | match |
| olk_dom_and2_nk | 6 | T | 6 | ST 5: poly test x2 | 43.147 | 16.29 | 42.0 | 48.88 | 0 | clean | match |
| olk_dom_and3_k | 9 | T | 9 | ST 6: poly test x3 | 7.951 | 9.2 | 10.86 | 18.16 | 0 | clean | match |
| olk_dom_and3_nk | 7 | T | 7 | ST 6: poly test x3 | 0.489 | 36.41 | 27.07 | 32.62 | 0 | clean | match |
| olk_dom_or2_k | 9 | C | 9 | ST 6: poly test x3; T 8: router: no routing x1; S 7: poly test x3 | 3.072 | 21.72 | 24.93 | 42.58 | 0 | clean | match |
| olk_dom_or2_nk | 7 | C | 7 | ST 6: router: no routing x1; T 6: router: no routing x1; S 6: poly test x3 | 11.295 | 24.35 | 42.0 | 61.37 | 0 | clean | match |
| olk_dom_or4_k | 11 | C | 11 | ST 8: poly test x3; T 10: poly test x1; T 10: router: no routing x1; S 8: poly test x3 | 4.185 | 14.89 | 42.0 | 71.53 | 0 | clean | match |
| olk_dom_or4_nk | 9 | T | 9 | ST 8: poly test x3 | 5.562 | 25.91 | 18.66 | 28.37 | 0 | clean | match |
| olk_dom_ao22_k | 10 | T | 10 | ST 7: poly test x3 | 10.861 | 13.24 | 17.75 | 27.61 | 0 | clean | match |
| olk_dom_ao22_nk | 8 | T | 8 | ST 7: poly test x3 | 1.379 | 10.39 | 7.99 | 15.32 | 0 | clean | match |

## lab2

Stage wall times: build 1.3 s, one kit DRC run for all cells in all arrangements 7.6 s, DRC+LVS stage 7.6 s. Kit static neighbours (sites): -.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_domfl_and2 | 8 | T | 8 | ST 6: poly test x3 | 1.58 | 9.55 | 6.59 | 13.17 | 0 | clean | match |

## lab3

Stage wall times: build 1.3 s, one kit DRC run for all cells in all arrangements 7.8 s, DRC+LVS stage 7.8 s. Kit static neighbours (sites): sg13g2_xor2_1 8, sg13g2_mux2_1 10.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dr_xor2 | - | - | - | not built: RouteError: v2: olk_dr_xor2: no placement model routes (every model refused; 42 of 42 units): [('ST', 13, 'poly'), ('ST', 13, 'poly'), ('ST', 13, 'poly'), ('T', None, 'minimum width not proven: model T, UNKNOWN at 13 sites (deterministic budget 20 per width, 28.1648 per model)'), ('C', None, 'minimum width not prov / v1: olk_dr_xor2 (v1, 2 extra columns): olk_dr_xor2: z3 found none within its limi | | | | 127.54 | | | |
| olk_dr_mux2 | 18 | v1 | 16 | - | 7.378 | 27.32 | 36.64 | 117.26 | 6 | clean | match |

## lab4

Stage wall times: build 1.3 s, one kit DRC run for all cells in all arrangements 8.6 s, DRC+LVS stage 8.6 s. Kit static neighbours (sites): sg13g2_dlhq_1 (latch), sg13g2_dfrbp_1 29.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_c2mos_latch | 7 | T | 7 | ST 6: poly test x3; T 7: router: no routing x1 | 0.638 | 42.13 | 42.0 | 47.98 | 3 | clean | match |
| olk_tspc_dff | 8 | ST | 8 | ST 8: poly test x2; ST 8: router: no routing x1 | 5.84 | 32.59 | 35.81 | 44.01 | 4 | clean | match |

## lab5

Stage wall times: build 1.4 s, one kit DRC run for all cells in all arrangements 7.9 s, DRC+LVS stage 7.9 s. Kit static neighbours (sites): sg13g2_dfrbp_1 29.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_tgms_dff | - | - | - | not built: RouteError: v2: olk_tgms_dff: no placement model routes (every model refused; 42 of 42 units): [('ST', 10, "olk_tgms_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 's1', 's3']"), ('ST', 10, "metal2: olk_tgms_dff: z3 found none within its limits for nets ['CLK', 'CLK_N', ' / v1: olk_tgms_dff (v1, 2 extra columns): olk_tgms_dff: no routing exists for nets  | | | | 139.77 | | | |
| olk_se10_dff | 9 | ST | 9 | ST 9: router: no routing x1 | 5.826 | 46.0 | 35.61 | 57.33 | 6 | clean | match |
| olk_lp16_dff | - | - | - | not built: RouteError: v2: olk_lp16_dff: no placement model routes (work budget spent; 42 of 42 units): [('T', None, 'minimum width not proven: model T, UNKNOWN at 11 sites (deterministic budget 20 per width, 30 per model)'), ('S', 10, 'poly'), ('S', None, 'work budget of 42 units spent')] / v1: olk_lp16_dff (v1, 2 extra columns): olk_lp16_dff: z3 found none within its limits for nets ['CLK', 'CLK_N', 'D', ' | | | | 98.26 | | | |
| olk_ppi18_dff | - | - | - | not built: RouteError: v2: olk_ppi18_dff: no placement model routes (work budget spent; 42 of 42 units): [('ST', None, 'minimum width not proven: model ST, UNKNOWN at 12 sites (deterministic budget 20 per width, 30 per model)'), ('T', None, 'minimum width not proven: model T, UNKNOWN at 12 sites (deterministic budget 20 per w / v1: olk_ppi18_dff (v1, 2 extra columns): olk_ppi18_dff: no routing exists for net | | | | 100.22 | | | |

## lab6

Stage wall times: build 1.2 s, one kit DRC run for all cells in all arrangements 0 s, DRC+LVS stage 0.0 s. Kit static neighbours (sites): sg13g2_dfrbp_1 29.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_crsa_dff | - | - | - | not built: RouteError: v2: olk_crsa_dff: no placement model routes (work budget spent; 42.04 of 42 units): [('ST', None, 'minimum width not proven: model ST, UNKNOWN at 16 sites (deterministic budget 20 per width, 30 per model)'), ('S', None, 'minimum width not proven: model S, UNKNOWN at 16 sites (deterministic budget 20 per / v1: olk_crsa_dff (v1, 2 extra columns): olk_crsa_dff: no routing exists for nets  | | | | 103.34 | | | |
