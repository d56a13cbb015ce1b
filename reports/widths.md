# Reference cell widths

Command: `.venv/bin/python -m olkeep.check lab1 lab2 lab3 lab4 lab5 lab6 --report` (`make lab1` ... builds and checks one lab). Times are wall seconds on the machine that ran it; a cached cell counts 0 in the build time.

## lab1

Stage wall times: build 89.3 s, one kit DRC run for all cells in all arrangements 44.0 s, DRC+LVS stage 44.1 s. Kit static neighbours (sites): sg13g2_and2_1 5, sg13g2_or4_1 8.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | 8 | 8 (G=6) | OPTIMAL | 6 | 0.239 | 32.63 | 2 | 5 | A | clean | match |
| olk_dom_buf_nk | 6 | 6 (G=4) | OPTIMAL | 4 | 0.096 | 28.17 | 2 | 4 | - | clean | match |
| olk_dom_and2_k | 9 | 9 (G=7) | OPTIMAL | 7 | 0.67 | 65.41 | 2 | 6 | - | clean | match |
| olk_dom_and2_nk | 7 | 7 (G=5) | OPTIMAL | 5 | 0.174 | 52.62 | 2 | 4 | - | clean | match |
| olk_dom_and3_k | 10 | 10 (G=8) | OPTIMAL | 8 | 1.399 | 60.83 | 3 | 9 | - | clean | match |
| olk_dom_and3_nk | 8 | 8 (G=6) | OPTIMAL | 6 | 0.215 | 39.46 | 4 | 7 | - | clean | match |
| olk_dom_or2_k | 9 | 9 (G=7) | OPTIMAL | 7 | 0.726 | 43.07 | 4 | 9 | B | clean | match |
| olk_dom_or2_nk | 7 | 7 (G=5) | OPTIMAL | 5 | 0.148 | 66.25 | 2 | 5 | CLK | clean | match |
| olk_dom_or4_k | 11 | 11 (G=9) | OPTIMAL | 9 | 1.975 | 49.18 | 4 | 10 | C, CLK, D | clean | match |
| olk_dom_or4_nk | 9 | 9 (G=7) | OPTIMAL | 7 | 0.315 | 44.71 | 3 | 8 | A, C | clean | match |
| olk_dom_ao22_k | 11 | 11 (G=9) | OPTIMAL | 9 | 7.809 | 33.03 | 4 | 9 | A1 | clean | match |
| olk_dom_ao22_nk | 9 | 9 (G=7) | OPTIMAL | 7 | 0.621 | 36.77 | 3 | 6 | A2 | clean | match |

## lab2

Stage wall times: build 14.1 s, one kit DRC run for all cells in all arrangements 10.9 s, DRC+LVS stage 10.9 s. Kit static neighbours (sites): -.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_domfl_and2 | 9 | 9 (G=7) | OPTIMAL | 7 | 0.361 | 11.88 | 3 | 8 | - | clean | match |

## lab3

Stage wall times: build 108.3 s, one kit DRC run for all cells in all arrangements 12.6 s, DRC+LVS stage 12.6 s. Kit static neighbours (sites): sg13g2_xor2_1 8, sg13g2_mux2_1 10.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dr_xor2 | - | - | not built: RouteError: olk_dr_xor2: no routing exists for nets ['A', 'A_N', 'B', 'B_N', 'CLK', 'VDD', 'VSS', 'X', 'X_N', 'dyn', 'dyn_n', 'foot', 'nb', 'nbn'] | | | | | | | | |
| olk_dr_mux2 | 18 | 16 (G=14, drawn 1 wider for routing) | OPTIMAL | 14 | 8.974 | 27.51 | 7 | 15 | A0, A1, A1_N, CLK | clean | match |

## lab4

Stage wall times: build 36.9 s, one kit DRC run for all cells in all arrangements 15.0 s, DRC+LVS stage 15.0 s. Kit static neighbours (sites): -.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_c2mos_latch | 7 | 7 (G=5) | OPTIMAL | 5 | 0.057 | 34.56 | 3 | 6 | D | clean | match |
| olk_tspc_dff | 9 | 9 (G=7) | OPTIMAL | 7 | 0.144 | 23.08 | 4 | 8 | - | clean | match |

## lab5

Stage wall times: build 95.8 s, one kit DRC run for all cells in all arrangements 13.2 s, DRC+LVS stage 13.2 s. Kit static neighbours (sites): sg13g2_dfrbp_1 29.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_tgms_dff | - | - | not built: RouteError: olk_tgms_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 's1', 's3'] | | | | | | | | |
| olk_se10_dff | 10 | 9 (G=7, drawn 1 wider for routing) | OPTIMAL | 7 | 0.709 | 28.12 | 6 | 14 | CLK | clean | match |
| olk_lp16_dff | - | - | not built: RouteError: olk_lp16_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 's1', 'sa'] | | | | | | | | |
| olk_ppi18_dff | - | - | not built: RouteError: olk_ppi18_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 'mp', 's1', 's3'] | | | | | | | | |

## lab6

Stage wall times: build 88.9 s, one kit DRC run for all cells in all arrangements 0 s, DRC+LVS stage 0.0 s. Kit static neighbours (sites): -.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_crsa_dff | - | - | not built: RouteError: olk_crsa_dff: no routing exists for nets ['CLK', 'D', 'D_N', 'Q', 'Q_N', 'SLEEP', 'VDD', 'VSS', 'rn', 'sn', 'vv', 'x', 'y', 'z'] | | | | | | | | |
