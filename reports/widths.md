# Reference cell widths

Command: `.venv/bin/python -m olkeep.check lab1 lab2 lab3 lab4 lab5 lab6 --report` (`make lab1` ... builds and checks one lab). Times are wall seconds on the machine that ran it; a cached cell counts 0 in the build time.

Models (olkeep/place.py, reports/placement.md): ST split gates + tight stacks, T tight stacks, S split gates, C one gate net per column, all nodes contacted. A cell is built from the richest model whose proven-minimum placements route; 'proven optimum' is that model's; a model whose proof its deterministic budget leaves UNKNOWN is refused, never claimed optimal. v2 routes Metal1 only (no Via1, no Metal2). Model v1 is the old slot generator (olkeep/v1, Metal1 + Metal2), used for cells of labs 3-6 that v2 cannot build, at v1's proven optimum (widened by gate columns only where that does not route). Every build is bounded by a work budget (olkeep/effort.py; `effort` = units used, about CPU seconds), `cpu s` is the measured CPU time of the cell's build process.

## lab1

Stage wall times: build 11.3 s, one kit DRC run for all cells in all arrangements 55.4 s, DRC+LVS stage 69.8 s. Kit static neighbours (sites): sg13g2_and2_1 5, sg13g2_or4_1 8.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | 10 | T | 10 | ST 8: poly test x3 | 10.096 | 6.18 | 13.61 | 17.52 | 0 | clean | match |
| olk_dom_buf_nk | 7 | ST | 7 | ST 7: poly test x2 | 1.082 | 6.89 | 5.83 | 8.53 | 0 | clean | match |
| olk_dom_and2_k | 12 | C | 12 | ST 8: poly test x3; T None: proof UNKNOWN within its budget x1; S 8: poly test x3 | 8.09 | 7.05 | 21.57 | 26.29 | 0 | clean | match |
| olk_dom_and2_nk | 6 | T | 6 | ST 5: poly test x2 | 0.324 | 5.73 | 4.85 | 7.78 | 0 | clean | match |
| olk_dom_and3_k | 9 | T | 9 | ST 6: poly test x3 | 7.304 | 5.79 | 9.2 | 16.17 | 0 | clean | match |
| olk_dom_and3_nk | 7 | T | 7 | ST 6: poly test x3 | 0.495 | 13.04 | 10.14 | 15.74 | 0 | clean | match |
| olk_dom_or2_k | 9 | C | 9 | ST 6: poly test x3; T 8: router: no routing x1; S 7: poly test x3 | 10.913 | 25.63 | 13.34 | 24.3 | 0 | clean | match |
| olk_dom_or2_nk | 7 | C | 7 | ST 6: router: no routing x1; T 6: router: no routing x1; S 6: poly test x3 | 0.396 | 12.57 | 18.37 | 21.76 | 0 | clean | match |
| olk_dom_or4_k | 11 | C | 11 | ST 8: poly test x3; T 10: poly test x1; T 10: router: no routing x1; S 8: poly test x3 | 3.53 | 7.91 | 39.22 | 46.21 | 0 | clean | match |
| olk_dom_or4_nk | 9 | T | 9 | ST 8: poly test x3 | 7.728 | 14.31 | 9.31 | 14.71 | 0 | clean | match |
| olk_dom_ao22_k | 10 | T | 10 | ST 7: poly test x3 | 9.806 | 8.72 | 18.3 | 21.43 | 0 | clean | match |
| olk_dom_ao22_nk | 8 | T | 8 | ST 7: poly test x3 | 1.338 | 4.66 | 6.24 | 8.37 | 0 | clean | match |

## lab2

Stage wall times: build 2.7 s, one kit DRC run for all cells in all arrangements 14.7 s, DRC+LVS stage 14.7 s. Kit static neighbours (sites): -.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_domfl_and2 | 8 | T | 8 | ST 6: poly test x3 | 2.901 | 26.67 | 9.68 | 17.66 | 0 | clean | match |

## lab3

Stage wall times: build 3.7 s, one kit DRC run for all cells in all arrangements 18.6 s, DRC+LVS stage 18.6 s. Kit static neighbours (sites): sg13g2_xor2_1 8, sg13g2_mux2_1 10.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dr_xor2 | - | - | - | not built: RouteError: olk_dr_xor2 (v1, 2 extra columns): olk_dr_xor2: z3 found none within its limits for nets ['A', 'A_N', 'B', 'B_N', 'CLK', 'VDD', 'VSS', 'X', 'X_N', 'dyn', 'dyn_n', 'foot', 'nb', 'nbn'] | | | | 104.93 | | | |
| olk_dr_mux2 | 18 | v1 | 16 | - | 8.156 | 35.13 | 36.64 | 90.61 | 6 | clean | match |

## lab4

Stage wall times: build 3.8 s, one kit DRC run for all cells in all arrangements 18.7 s, DRC+LVS stage 18.7 s. Kit static neighbours (sites): sg13g2_dlhq_1 (latch), sg13g2_dfrbp_1 29.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_c2mos_latch | 7 | v1 | 7 | - | 0.08 | 23.69 | 9.32 | 34.67 | 3 | clean | match |
| olk_tspc_dff | 9 | v1 | 9 | - | 0.213 | 21.91 | 10.17 | 39.0 | 4 | clean | match |

## lab5

Stage wall times: build 4.4 s, one kit DRC run for all cells in all arrangements 14.9 s, DRC+LVS stage 14.9 s. Kit static neighbours (sites): sg13g2_dfrbp_1 29.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_tgms_dff | - | - | - | not built: RouteError: olk_tgms_dff (v1, 2 extra columns): olk_tgms_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 's1', 's3'] | | | | 81.93 | | | |
| olk_se10_dff | 10 | v1 | 9 | - | 1.266 | 29.92 | 25.27 | 58.07 | 5 | clean | match |
| olk_lp16_dff | - | - | - | not built: RouteError: olk_lp16_dff (v1, 2 extra columns): olk_lp16_dff: z3 found none within its limits for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 's1', 'sa'] | | | | 67.21 | | | |
| olk_ppi18_dff | - | - | - | not built: RouteError: olk_ppi18_dff (v1, 2 extra columns): olk_ppi18_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 'mp', 's1', 's3'] | | | | 75.35 | | | |

## lab6

Stage wall times: build 2.2 s, one kit DRC run for all cells in all arrangements 0 s, DRC+LVS stage 0.0 s. Kit static neighbours (sites): sg13g2_dfrbp_1 29.

| cell | sites | model | proven optimum of that model | placements tried before (model, sites, why) | place s | route s | effort | cpu s | Metal2 shapes | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_crsa_dff | - | - | - | not built: RouteError: olk_crsa_dff (v1, 2 extra columns): olk_crsa_dff: no routing exists for nets ['CLK', 'D', 'D_N', 'Q', 'Q_N', 'SLEEP', 'VDD', 'VSS', 'rn', 'sn', 'vv', 'x', 'y', 'z'] | | | | 86.23 | | | |
