# Reference cell widths

Command: `.venv/bin/python -m olkeep.check lab1 lab2 lab3 lab4 lab5 lab6 --report` (`make lab1` ... builds and checks one lab). Times are wall seconds on the machine that ran it; a cached cell counts 0 in the build time.

Models (olkeep/place.py, reports/placement.md): ST split gates + tight stacks, T tight stacks, S split gates, C one gate net per column, all nodes contacted. A cell is built from the richest model whose proven-minimum placements route; 'proven optimum' is that model's; a model whose proof its deterministic budget leaves UNKNOWN is refused, never claimed optimal. v2 routes Metal1 only (no Via1, no Metal2). Model v1 is the old slot generator (olkeep/v1, Metal1 + Metal2), used for cells of labs 3-6 that v2 cannot build, at v1's proven optimum (widened by gate columns only where that does not route). Every build is bounded by a work budget (olkeep/effort.py; `effort` = units used, about CPU seconds), `cpu s` is the measured CPU time of the cell's build process.

## lab1

Stage wall times: build 2.9 s, one kit DRC run for all cells in all arrangements 21.1 s, DRC+LVS stage 29.3 s. Kit static neighbours (sites): sg13g2_and2_1 5, sg13g2_or4_1 8.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | 10 | T | 10 | ST 8: poly test x3 | 7.495 | 14.1 | 16.98 | 26.63 | 0 | clean | match |
| olk_dom_buf_nk | 7 | ST | 7 | ST 7: poly test x2 | 0.901 | 12.23 | 11.73 | 14.09 | 0 | clean | match |
| olk_dom_and2_k | 12 | C | 12 | ST 8: poly test x3; T None: proof UNKNOWN within its budget x1; S 8: poly test x3 | 5.094 | 9.09 | 22.95 | 29.57 | 0 | clean | match |
| olk_dom_and2_nk | 6 | T | 6 | ST 5: poly test x2 | 35.299 | 14.11 | 42.0 | 50.25 | 0 | clean | match |
| olk_dom_and3_k | 9 | T | 9 | ST 6: poly test x3 | 4.983 | 7.58 | 10.86 | 15.06 | 0 | clean | match |
| olk_dom_and3_nk | 7 | T | 7 | ST 6: poly test x3 | 0.415 | 32.94 | 27.07 | 34.93 | 0 | clean | match |
| olk_dom_or2_k | 9 | C | 9 | ST 6: poly test x3; T 8: router: no routing x1; S 7: poly test x3 | 2.987 | 20.27 | 24.93 | 47.94 | 0 | clean | match |
| olk_dom_or2_nk | 7 | C | 7 | ST 6: router: no routing x1; T 6: router: no routing x1; S 6: poly test x3 | 10.151 | 20.25 | 42.0 | 68.75 | 0 | clean | match |
| olk_dom_or4_k | 11 | C | 11 | ST 8: poly test x3; T 10: poly test x1; T 10: router: no routing x1; S 8: poly test x3 | 4.917 | 16.87 | 42.0 | 76.17 | 0 | clean | match |
| olk_dom_or4_nk | 9 | T | 9 | ST 8: poly test x3 | 4.309 | 21.83 | 18.66 | 29.73 | 0 | clean | match |
| olk_dom_ao22_k | 10 | T | 10 | ST 7: poly test x3 | 12.59 | 16.9 | 17.75 | 32.02 | 0 | clean | match |
| olk_dom_ao22_nk | 8 | T | 8 | ST 7: poly test x3 | 1.956 | 11.73 | 7.99 | 17.06 | 0 | clean | match |

## lab2

Stage wall times: build 1.8 s, one kit DRC run for all cells in all arrangements 11.3 s, DRC+LVS stage 11.3 s. Kit static neighbours (sites): -.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_domfl_and2 | 8 | T | 8 | ST 6: poly test x3 | 2.238 | 11.08 | 6.59 | 15.52 | 0 | clean | match |

## lab3

Stage wall times: build 2.1 s, one kit DRC run for all cells in all arrangements 11.4 s, DRC+LVS stage 11.4 s. Kit static neighbours (sites): sg13g2_xor2_1 8, sg13g2_mux2_1 10.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dr_xor2 | - | - | - | not built: RouteError: olk_dr_xor2 (v1, 2 extra columns): olk_dr_xor2: z3 found none within its limits for nets ['A', 'A_N', 'B', 'B_N', 'CLK', 'VDD', 'VSS', 'X', 'X_N', 'dyn', 'dyn_n', 'foot', 'nb', 'nbn'] | | | | 90.6 | | | |
| olk_dr_mux2 | 18 | v1 | 16 | - | 7.586 | 25.45 | 36.64 | 77.56 | 6 | clean | match |

## lab4

Stage wall times: build 1.8 s, one kit DRC run for all cells in all arrangements 11.5 s, DRC+LVS stage 11.5 s. Kit static neighbours (sites): sg13g2_dlhq_1 (latch), sg13g2_dfrbp_1 29.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_c2mos_latch | 7 | v1 | 7 | - | 0.033 | 4.75 | 5.0 | 19.41 | 3 | clean | match |
| olk_tspc_dff | 9 | v1 | 9 | - | 0.129 | 8.92 | 7.09 | 23.05 | 4 | clean | match |

## lab5

Stage wall times: build 2.5 s, one kit DRC run for all cells in all arrangements 10.4 s, DRC+LVS stage 10.4 s. Kit static neighbours (sites): sg13g2_dfrbp_1 29.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_tgms_dff | - | - | - | not built: RouteError: olk_tgms_dff (v1, 2 extra columns): olk_tgms_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 's1', 's3'] | | | | 55.98 | | | |
| olk_se10_dff | 10 | v1 | 9 | - | 0.507 | 9.88 | 23.5 | 49.56 | 6 | clean | match |
| olk_lp16_dff | - | - | - | not built: RouteError: olk_lp16_dff (v1, 2 extra columns): olk_lp16_dff: z3 found none within its limits for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 's1', 'sa'] | | | | 58.74 | | | |
| olk_ppi18_dff | - | - | - | not built: RouteError: olk_ppi18_dff (v1, 2 extra columns): olk_ppi18_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 'mp', 's1', 's3'] | | | | 68.31 | | | |

## lab6

Stage wall times: build 1.6 s, one kit DRC run for all cells in all arrangements 0 s, DRC+LVS stage 0.0 s. Kit static neighbours (sites): sg13g2_dfrbp_1 29.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_crsa_dff | - | - | - | not built: RouteError: olk_crsa_dff (v1, 2 extra columns): olk_crsa_dff: no routing exists for nets ['CLK', 'D', 'D_N', 'Q', 'Q_N', 'SLEEP', 'VDD', 'VSS', 'rn', 'sn', 'vv', 'x', 'y', 'z'] | | | | 82.93 | | | |
