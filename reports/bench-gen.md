# Generator bench: what each reference cell's build costs

Command: `.venv/bin/python -m olkeep.build lab1 lab2 lab3 lab4 lab5 lab6 -j 3 --bench reports/bench-gen.md` (from the build records under build/cells; `rm -rf build/cells` first to measure from scratch). Each cell is built in its own process on one core; `CPU s` is that process's CPU time, `wall s` its wall time on the shared machine. Every solver call is bounded by the cell's work budget (olkeep/effort.py, olkeep/gen.py CELL_UNITS / V1_UNITS), so a cell's verdict is the same on any machine; `work units` is the part used by the engine that built it (v2, or v1 after v2 refused).

| lab | cell | built | sites | model | work units | CPU s | wall s |
|---|---|---|---|---|---|---|---|
| lab1 | olk_dom_buf_k | yes | 7 | T | 8.0 | 17.59 | 20.62 |
| lab1 | olk_dom_buf_nk | yes | 5 | ST | 3.92 | 8.39 | 8.39 |
| lab1 | olk_dom_and2_k | yes | 8 | T | 5.49 | 15.35 | 20.43 |
| lab1 | olk_dom_and2_nk | yes | 6 | T | 4.85 | 10.96 | 12.62 |
| lab1 | olk_dom_and3_k | yes | 9 | T | 9.2 | 21.05 | 42.21 |
| lab1 | olk_dom_and3_nk | yes | 7 | T | 10.14 | 23.97 | 52.63 |
| lab1 | olk_dom_or2_k | yes | 9 | C | 13.34 | 39.8 | 95.31 |
| lab1 | olk_dom_or2_nk | yes | 7 | C | 18.37 | 36.33 | 85.4 |
| lab1 | olk_dom_or4_k | yes | 11 | C | 39.22 | 74.54 | 191.34 |
| lab1 | olk_dom_or4_nk | yes | 9 | T | 9.31 | 20.84 | 47.84 |
| lab1 | olk_dom_ao22_k | yes | 10 | T | 18.3 | 36.97 | 89.67 |
| lab1 | olk_dom_ao22_nk | yes | 8 | T | 6.24 | 14.73 | 43.63 |
| lab2 | olk_domfl_and2 | yes | 8 | T | 9.68 | 25.42 | 48.65 |
| lab3 | olk_dr_xor2 | refused: RouteError: olk_dr_xor2 (v1, 2 extra columns): olk_dr_xor2: z3 found none within its limits for nets ['A', 'A_N', 'B', 'B_N', 'CLK', 'VDD', 'VSS', 'X', 'X_N', ' | - | - | - | 132.95 | 292.88 |
| lab3 | olk_dr_mux2 | yes | 18 | v1 | 36.64 | 115.22 | 252.65 |
| lab4 | olk_c2mos_latch | yes | 7 | v1 | 9.32 | 37.05 | 98.28 |
| lab4 | olk_tspc_dff | yes | 9 | v1 | 10.17 | 43.52 | 115.02 |
| lab5 | olk_tgms_dff | refused: RouteError: olk_tgms_dff (v1, 2 extra columns): olk_tgms_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 's1', 's3'] | - | - | - | 97.19 | 217.24 |
| lab5 | olk_se10_dff | yes | 10 | v1 | 25.27 | 75.16 | 167.07 |
| lab5 | olk_lp16_dff | refused: RouteError: olk_lp16_dff (v1, 2 extra columns): olk_lp16_dff: z3 found none within its limits for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 's1' | - | - | - | 102.3 | 338.14 |
| lab5 | olk_ppi18_dff | refused: RouteError: olk_ppi18_dff (v1, 2 extra columns): olk_ppi18_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 'mp', 's1' | - | - | - | 112.22 | 361.47 |
| lab6 | olk_crsa_dff | refused: RouteError: olk_crsa_dff (v1, 2 extra columns): olk_crsa_dff: no routing exists for nets ['CLK', 'D', 'D_N', 'Q', 'Q_N', 'SLEEP', 'VDD', 'VSS', 'rn', 'sn', 'vv' | - | - | - | 121.24 | 304.76 |
