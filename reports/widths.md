# Reference cell widths

Command: `.venv/bin/python -m olkeep.check lab1 lab2 lab3 lab4 lab5 lab6 --report` (`make lab1` ... builds and checks one lab). Times are wall seconds on the machine that ran it; a cached cell counts 0 in the build time.

## lab1

Stage wall times: build 4.9 s, one kit DRC run for all cells in all arrangements 27.1 s, DRC+LVS stage 27.2 s. Kit static neighbours (sites): sg13g2_and2_1 5, sg13g2_or4_1 8.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | 8 | 8 (G=6) | OPTIMAL | 6 | 0.106 | 10.04 | 2 | 5 | A | clean | match |
| olk_dom_buf_nk | 6 | 6 (G=4) | OPTIMAL | 4 | 0.045 | 8.63 | 2 | 4 | - | clean | match |
| olk_dom_and2_k | 9 | 9 (G=7) | OPTIMAL | 7 | 0.269 | 20.62 | 2 | 6 | - | clean | match |
| olk_dom_and2_nk | 7 | 7 (G=5) | OPTIMAL | 5 | 0.068 | 16.31 | 2 | 4 | - | clean | match |
| olk_dom_and3_k | 10 | 10 (G=8) | OPTIMAL | 8 | 0.577 | 19.86 | 3 | 9 | - | clean | match |
| olk_dom_and3_nk | 8 | 8 (G=6) | OPTIMAL | 6 | 0.09 | 12.87 | 4 | 7 | - | clean | match |
| olk_dom_or2_k | 9 | 9 (G=7) | OPTIMAL | 7 | 0.317 | 12.98 | 4 | 9 | B | clean | match |
| olk_dom_or2_nk | 7 | 7 (G=5) | OPTIMAL | 5 | 0.071 | 18.38 | 2 | 5 | CLK | clean | match |
| olk_dom_or4_k | 11 | 11 (G=9) | OPTIMAL | 9 | 0.611 | 15.69 | 4 | 10 | C, CLK, D | clean | match |
| olk_dom_or4_nk | 9 | 9 (G=7) | OPTIMAL | 7 | 0.107 | 15.36 | 3 | 8 | A, C | clean | match |
| olk_dom_ao22_k | 11 | 11 (G=9) | OPTIMAL | 9 | 1.979 | 10.89 | 4 | 9 | A1 | clean | match |
| olk_dom_ao22_nk | 9 | 9 (G=7) | OPTIMAL | 7 | 0.138 | 13.63 | 3 | 6 | A2 | clean | match |

## lab2

Stage wall times: build 1.2 s, one kit DRC run for all cells in all arrangements 10.5 s, DRC+LVS stage 10.5 s. Kit static neighbours (sites): -.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_domfl_and2 | 9 | 9 (G=7) | OPTIMAL | 7 | 0.312 | 9.64 | 3 | 8 | - | clean | match |

## lab3

Stage wall times: build 89.1 s, one kit DRC run for all cells in all arrangements 9.5 s, DRC+LVS stage 9.6 s. Kit static neighbours (sites): sg13g2_xor2_1 8, sg13g2_mux2_1 10.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_dr_xor2 | - | - | not built: RouteError: olk_dr_xor2: no routing exists for nets ['A', 'A_N', 'B', 'B_N', 'CLK', 'VDD', 'VSS', 'X', 'X_N', 'dyn', 'dyn_n', 'foot', 'nb', 'nbn'] | | | | | | | | |
| olk_dr_mux2 | 18 | 16 (G=14, drawn 1 wider for routing) | OPTIMAL | 14 | 6.673 | 19.12 | 7 | 15 | A0, A1, A1_N, CLK | clean | match |

## lab4

Stage wall times: build 1.6 s, one kit DRC run for all cells in all arrangements 10.7 s, DRC+LVS stage 10.7 s. Kit static neighbours (sites): -.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_c2mos_latch | 7 | 7 (G=5) | OPTIMAL | 5 | 0.038 | 27.37 | 3 | 6 | D | clean | match |
| olk_tspc_dff | 9 | 9 (G=7) | OPTIMAL | 7 | 0.116 | 15.83 | 4 | 8 | - | clean | match |

## lab5

Stage wall times: build 57.5 s, one kit DRC run for all cells in all arrangements 9.3 s, DRC+LVS stage 9.3 s. Kit static neighbours (sites): sg13g2_dfrbp_1 29.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_tgms_dff | - | - | not built: RouteError: olk_tgms_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 's1', 's3'] | | | | | | | | |
| olk_se10_dff | 10 | 9 (G=7, drawn 1 wider for routing) | OPTIMAL | 7 | 0.662 | 18.2 | 6 | 14 | CLK | clean | match |
| olk_lp16_dff | - | - | not built: RouteError: olk_lp16_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 's1', 'sa'] | | | | | | | | |
| olk_ppi18_dff | - | - | not built: RouteError: olk_ppi18_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 'mp', 's1', 's3'] | | | | | | | | |

## lab6

Stage wall times: build 72.3 s, one kit DRC run for all cells in all arrangements 0 s, DRC+LVS stage 0.0 s. Kit static neighbours (sites): -.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | pins without access pad | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| olk_crsa_dff | - | - | not built: RouteError: olk_crsa_dff: no routing exists for nets ['CLK', 'D', 'D_N', 'Q', 'Q_N', 'SLEEP', 'VDD', 'VSS', 'rn', 'sn', 'vv', 'x', 'y', 'z'] | | | | | | | | |
