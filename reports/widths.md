# Reference cell widths

Command: `.venv/bin/python -m olkeep.check lab1 lab2 lab3 lab4 lab5 lab6 --report` (`make lab1` ... builds and checks one lab). Times are wall seconds on the machine that ran it; a cached cell counts 0 in the build time.

## lab1

Stage wall times: build 70.9 s, one kit DRC run for all cells in all arrangements 26.5 s, DRC+LVS stage 36.3 s. Kit static neighbours (sites): sg13g2_and2_1 5, sg13g2_or4_1 8.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | 8 | 8 (G=6) | OPTIMAL | 6 | 0.239 | 30.44 | 3 | 8 | A, CLK | clean | match |
| olk_dom_buf_nk | 6 | 6 (G=4) | OPTIMAL | 4 | 0.106 | 28.36 | 1 | 2 | A | clean | match |
| olk_dom_and2_k | 9 | 9 (G=7) | OPTIMAL | 7 | 0.846 | 29.87 | 3 | 7 | B, CLK | clean | match |
| olk_dom_and2_nk | 7 | 7 (G=5) | OPTIMAL | 5 | 0.177 | 30.91 | 2 | 4 | A | clean | match |
| olk_dom_and3_k | 10 | 10 (G=8) | OPTIMAL | 8 | 1.323 | 67.41 | 2 | 5 | C, CLK | clean | match |
| olk_dom_and3_nk | 8 | 8 (G=6) | OPTIMAL | 6 | 0.355 | 42.63 | 2 | 5 | C | clean | match |
| olk_dom_or2_k | 9 | 9 (G=7) | OPTIMAL | 7 | 0.751 | 30.96 | 3 | 7 | B, CLK | clean | match |
| olk_dom_or2_nk | 7 | 7 (G=5) | OPTIMAL | 5 | 0.347 | 27.22 | 3 | 6 | CLK | clean | match |
| olk_dom_or4_k | 11 | 11 (G=9) | OPTIMAL | 9 | 1.619 | 32.34 | 3 | 6 | A, B, CLK, D | clean | match |
| olk_dom_or4_nk | 9 | 9 (G=7) | OPTIMAL | 7 | 0.379 | 25.34 | 3 | 9 | C, CLK, D | clean | match |
| olk_dom_ao22_k | 11 | 11 (G=9) | OPTIMAL | 9 | 1.886 | 37.71 | 4 | 8 | B2, CLK | clean | match |
| olk_dom_ao22_nk | 9 | 9 (G=7) | OPTIMAL | 7 | 0.27 | 25.57 | 4 | 8 | B1, B2 | clean | match |

## lab2

Stage wall times: build 16.4 s, one kit DRC run for all cells in all arrangements 9.3 s, DRC+LVS stage 9.4 s. Kit static neighbours (sites): -.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_domfl_and2 | 9 | 9 (G=7) | OPTIMAL | 7 | 0.209 | 16.0 | 3 | 7 | - | clean | match |

## lab3

Stage wall times: build 201.1 s, one kit DRC run for all cells in all arrangements 0 s, DRC+LVS stage 0.0 s. Kit static neighbours (sites): sg13g2_xor2_1 8, sg13g2_mux2_1 10.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dr_xor2 | - | - | not built: RouteError: olk_dr_xor2: z3 found none in 120s for nets ['A', 'A_N', 'B', 'B_N', 'CLK', 'VDD', 'VSS', 'X', 'X_N', 'dyn', 'dyn_n', 'foot', 'nb', 'nbn'] | | | | | | | | |
| olk_dr_mux2 | - | - | not built: RouteError: olk_dr_mux2: z3 found none in 120s for nets ['A0', 'A0_N', 'A1', 'A1_N', 'CLK', 'S', 'S_N', 'VDD', 'VSS', 'X', 'X_N', 'dyn', 'dyn_n', 'foot', 'ns0', 'ns1'] | | | | | | | | |

## lab4

Stage wall times: build 21.0 s, one kit DRC run for all cells in all arrangements 12.7 s, DRC+LVS stage 12.7 s. Kit static neighbours (sites): -.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_c2mos_latch | 7 | 7 (G=5) | OPTIMAL | 5 | 0.123 | 17.08 | 3 | 8 | D | clean | match |
| olk_tspc_dff | 9 | 9 (G=7) | OPTIMAL | 7 | 0.161 | 20.63 | 4 | 9 | - | clean | match |

## lab5

Stage wall times: build 182.3 s, one kit DRC run for all cells in all arrangements 0 s, DRC+LVS stage 0.0 s. Kit static neighbours (sites): sg13g2_dfrbp_1 29.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_tgms_dff | - | - | not built: RouteError: olk_tgms_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 's1', 's3'] | | | | | | | | |
| olk_se10_dff | - | - | not built: RouteError: olk_se10_dff: z3 found none in 120s for nets ['CLK', 'CLK_N', 'D', 'Q', 'Q_N', 'VDD', 'VSS', 'm1', 'm2', 's1'] | | | | | | | | |
| olk_lp16_dff | - | - | not built: RouteError: olk_lp16_dff: z3 found none in 120s for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 's1', 'sb'] | | | | | | | | |
| olk_ppi18_dff | - | - | not built: RouteError: olk_ppi18_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 'mp', 's1', 's3'] | | | | | | | | |

## lab6

Stage wall times: build 187.8 s, one kit DRC run for all cells in all arrangements 0 s, DRC+LVS stage 0.0 s. Kit static neighbours (sites): -.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_crsa_dff | - | - | not built: RouteError: olk_crsa_dff: z3 found none in 120s for nets ['CLK', 'D', 'D_N', 'Q', 'Q_N', 'SLEEP', 'VDD', 'VSS', 'rn', 'sn', 'vv', 'x', 'y', 'z'] | | | | | | | | |
