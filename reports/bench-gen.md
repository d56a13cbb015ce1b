# Generator bench: what each reference cell's build costs

Command: `.venv/bin/python -m olkeep.build lab1 lab2 lab3 lab4 lab5 lab6 -j 3 --bench reports/bench-gen.md` (from the build records under build/cells; `rm -rf build/cells` first to measure from scratch). Each cell is built in its own process on one core; `CPU s` is that process's CPU time, `wall s` its wall time on the shared machine. Every solver call is bounded by the cell's work budget (olkeep/effort.py, olkeep/gen.py CELL_UNITS / V1_UNITS), so a cell's verdict is the same on any machine; `work units` is the part used by the engine that built it (v2, or v1 after v2 refused).

| lab | cell | built | sites | model | work units | CPU s | wall s |
|---|---|---|---|---|---|---|---|
| lab1 | olk_dom_buf_k | yes | 7 | T | 8.0 | 18.57 | 20.58 |
| lab1 | olk_dom_buf_nk | yes | 5 | ST | 3.92 | 8.79 | 8.49 |
| lab1 | olk_dom_and2_k | yes | 8 | T | 5.49 | 15.54 | 14.49 |
| lab1 | olk_dom_and2_nk | yes | 6 | T | 4.85 | 10.62 | 9.39 |
| lab1 | olk_dom_and3_k | yes | 9 | T | 9.2 | 20.43 | 19.43 |
| lab1 | olk_dom_and3_nk | yes | 7 | T | 10.14 | 23.56 | 23.9 |
| lab1 | olk_dom_or2_k | yes | 9 | C | 13.34 | 38.17 | 47.23 |
| lab1 | olk_dom_or2_nk | yes | 7 | C | 18.37 | 34.84 | 38.95 |
| lab1 | olk_dom_or4_k | yes | 11 | C | 39.22 | 79.4 | 134.22 |
| lab1 | olk_dom_or4_nk | yes | 9 | T | 9.31 | 24.28 | 48.05 |
| lab1 | olk_dom_ao22_k | yes | 10 | T | 18.3 | 35.69 | 54.58 |
| lab1 | olk_dom_ao22_nk | yes | 8 | T | 6.24 | 14.18 | 21.05 |
| lab2 | olk_domfl_and2 | yes | 8 | T | 9.68 | 24.13 | 40.1 |
| lab3 | olk_dr_xor2 | refused: RouteError: olk_dr_xor2 (v1, 2 extra columns): olk_dr_xor2: z3 found none within its limits for nets ['A', 'A_N', 'B', 'B_N', 'CLK', 'VDD', 'VSS', 'X', 'X_N', ' | - | - | - | 133.0 | 249.93 |
| lab3 | olk_dr_mux2 | yes | 18 | v1 | 36.64 | 115.6 | 231.41 |
| lab4 | olk_c2mos_latch | yes | 7 | v1 | 9.32 | 37.34 | 43.62 |
| lab4 | olk_tspc_dff | yes | 9 | v1 | 10.17 | 43.16 | 47.95 |
| lab5 | olk_tgms_dff | refused: RouteError: olk_tgms_dff (v1, 2 extra columns): olk_tgms_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 's1', 's3'] | - | - | - | 91.69 | 96.06 |
| lab5 | olk_se10_dff | yes | 10 | v1 | 25.27 | 71.29 | 75.2 |
| lab5 | olk_lp16_dff | refused: RouteError: olk_lp16_dff (v1, 2 extra columns): olk_lp16_dff: z3 found none within its limits for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 's1' | - | - | - | 95.33 | 110.55 |
| lab5 | olk_ppi18_dff | refused: RouteError: olk_ppi18_dff (v1, 2 extra columns): olk_ppi18_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 'mp', 's1' | - | - | - | 109.69 | 133.24 |
| lab6 | olk_crsa_dff | refused: RouteError: olk_crsa_dff (v1, 2 extra columns): olk_crsa_dff: no routing exists for nets ['CLK', 'D', 'D_N', 'Q', 'Q_N', 'SLEEP', 'VDD', 'VSS', 'rn', 'sn', 'vv' | - | - | - | 120.69 | 226.96 |
