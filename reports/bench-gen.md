# Generator bench: what each reference cell's build costs

Command: `.venv/bin/python -m olkeep.build lab1 lab2 lab3 lab4 lab5 lab6 -j 3 --bench reports/bench-gen.md` (from the build records under build/cells; `rm -rf build/cells` first to measure from scratch). Each cell is built in its own process on one core; `CPU s` is that process's CPU time, `wall s` its wall time on the shared machine. Every solver call is bounded by the cell's work budget (olkeep/effort.py, olkeep/gen.py CELL_UNITS / V1_UNITS), so a cell's verdict is the same on any machine; `work units` is the part used by the engine that built it (v2, or v1 after v2 refused).

| lab | cell | built | sites | model | work units | CPU s | wall s |
|---|---|---|---|---|---|---|---|
| lab1 | olk_dom_buf_k | yes | 10 | T | 16.98 | 26.63 | 25.75 |
| lab1 | olk_dom_buf_nk | yes | 7 | ST | 11.73 | 14.09 | 13.22 |
| lab1 | olk_dom_and2_k | yes | 12 | C | 22.95 | 29.57 | 28.36 |
| lab1 | olk_dom_and2_nk | yes | 6 | T | 42.0 | 50.25 | 49.96 |
| lab1 | olk_dom_and3_k | yes | 9 | T | 10.86 | 15.06 | 13.89 |
| lab1 | olk_dom_and3_nk | yes | 7 | T | 27.07 | 34.93 | 34.48 |
| lab1 | olk_dom_or2_k | yes | 9 | C | 24.93 | 47.94 | 49.31 |
| lab1 | olk_dom_or2_nk | yes | 7 | C | 42.0 | 68.75 | 70.28 |
| lab1 | olk_dom_or4_k | yes | 11 | C | 42.0 | 76.17 | 76.92 |
| lab1 | olk_dom_or4_nk | yes | 9 | T | 18.66 | 29.73 | 30.38 |
| lab1 | olk_dom_ao22_k | yes | 10 | T | 17.75 | 32.02 | 32.41 |
| lab1 | olk_dom_ao22_nk | yes | 8 | T | 7.99 | 17.06 | 16.25 |
| lab2 | olk_domfl_and2 | yes | 8 | T | 6.59 | 15.52 | 14.58 |
| lab3 | olk_dr_xor2 | refused: RouteError: olk_dr_xor2 (v1, 2 extra columns): olk_dr_xor2: z3 found none within its limits for nets ['A', 'A_N', 'B', 'B_N', 'CLK', 'VDD', 'VSS', 'X', 'X_N', ' | - | - | - | 90.6 | 89.76 |
| lab3 | olk_dr_mux2 | yes | 18 | v1 | 36.64 | 77.56 | 76.63 |
| lab4 | olk_c2mos_latch | yes | 7 | v1 | 5.0 | 19.41 | 19.27 |
| lab4 | olk_tspc_dff | yes | 9 | v1 | 7.09 | 23.05 | 23.11 |
| lab5 | olk_tgms_dff | refused: RouteError: olk_tgms_dff (v1, 2 extra columns): olk_tgms_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 's1', 's3'] | - | - | - | 55.98 | 56.59 |
| lab5 | olk_se10_dff | yes | 10 | v1 | 23.5 | 49.56 | 50.18 |
| lab5 | olk_lp16_dff | refused: RouteError: olk_lp16_dff (v1, 2 extra columns): olk_lp16_dff: z3 found none within its limits for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 's1' | - | - | - | 58.74 | 57.46 |
| lab5 | olk_ppi18_dff | refused: RouteError: olk_ppi18_dff (v1, 2 extra columns): olk_ppi18_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 'mp', 's1' | - | - | - | 68.31 | 67.25 |
| lab6 | olk_crsa_dff | refused: RouteError: olk_crsa_dff (v1, 2 extra columns): olk_crsa_dff: no routing exists for nets ['CLK', 'D', 'D_N', 'Q', 'Q_N', 'SLEEP', 'VDD', 'VSS', 'rn', 'sn', 'vv' | - | - | - | 82.93 | 81.6 |
