# Generator bench: what each reference cell's build costs

Command: `.venv/bin/python -m olkeep.build lab1 lab2 lab3 lab4 lab5 lab6 -j 3 --bench reports/bench-gen.md` (from the build records under build/cells; `rm -rf build/cells` first to measure from scratch). Each cell is built in its own process on one core; `CPU s` is that process's CPU time, `wall s` its wall time on the shared machine. Every solver call is bounded by the cell's work budget (olkeep/effort.py, olkeep/gen.py CELL_UNITS / V1_UNITS), so a cell's verdict is the same on any machine; `work units` is the part used by the engine that built it (v2, or v1 after v2 refused).

| lab | cell | built | sites | model | work units | CPU s | wall s |
|---|---|---|---|---|---|---|---|
| lab1 | olk_dom_buf_k | yes | 7 | T | 22.45 | 46.3 | 46.58 |
| lab1 | olk_dom_buf_nk | yes | 5 | ST | 8.01 | 16.91 | 15.86 |
| lab1 | olk_dom_and2_k | yes | 8 | T | 6.36 | 15.75 | 15.43 |
| lab1 | olk_dom_and2_nk | yes | 6 | T | 42.0 | 66.67 | 67.83 |
| lab1 | olk_dom_and3_k | yes | 9 | T | 10.86 | 25.32 | 24.81 |
| lab1 | olk_dom_and3_nk | yes | 7 | T | 27.07 | 45.49 | 45.35 |
| lab1 | olk_dom_or2_k | yes | 9 | C | 24.93 | 58.33 | 59.07 |
| lab1 | olk_dom_or2_nk | yes | 7 | C | 42.0 | 82.6 | 83.54 |
| lab1 | olk_dom_or4_k | yes | 11 | C | 42.0 | 92.62 | 93.91 |
| lab1 | olk_dom_or4_nk | yes | 9 | T | 18.66 | 33.65 | 33.0 |
| lab1 | olk_dom_ao22_k | yes | 10 | T | 17.75 | 37.95 | 37.68 |
| lab1 | olk_dom_ao22_nk | yes | 8 | T | 7.99 | 19.1 | 18.47 |
| lab2 | olk_domfl_and2 | yes | 8 | T | 6.59 | 17.63 | 16.58 |
| lab3 | olk_dr_xor2 | refused: RouteError: olk_dr_xor2 (v1, 2 extra columns): olk_dr_xor2: z3 found none within its limits for nets ['A', 'A_N', 'B', 'B_N', 'CLK', 'VDD', 'VSS', 'X', 'X_N', ' | - | - | - | 95.59 | 96.24 |
| lab3 | olk_dr_mux2 | yes | 18 | v1 | 36.64 | 82.4 | 82.94 |
| lab4 | olk_c2mos_latch | yes | 7 | v1 | 5.0 | 28.68 | 27.75 |
| lab4 | olk_tspc_dff | yes | 9 | v1 | 7.09 | 31.12 | 30.57 |
| lab5 | olk_tgms_dff | refused: RouteError: olk_tgms_dff (v1, 2 extra columns): olk_tgms_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 's1', 's3'] | - | - | - | 66.78 | 67.18 |
| lab5 | olk_se10_dff | yes | 10 | v1 | 23.5 | 57.45 | 57.19 |
| lab5 | olk_lp16_dff | refused: RouteError: olk_lp16_dff (v1, 2 extra columns): olk_lp16_dff: z3 found none within its limits for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 's1' | - | - | - | 63.92 | 64.81 |
| lab5 | olk_ppi18_dff | refused: RouteError: olk_ppi18_dff (v1, 2 extra columns): olk_ppi18_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', 'VDD', 'VSS', 'm1', 'm2', 'm3', 'mp', 's1' | - | - | - | 74.35 | 73.89 |
| lab6 | olk_crsa_dff | refused: RouteError: olk_crsa_dff (v1, 2 extra columns): olk_crsa_dff: no routing exists for nets ['CLK', 'D', 'D_N', 'Q', 'Q_N', 'SLEEP', 'VDD', 'VSS', 'rn', 'sn', 'vv' | - | - | - | 85.34 | 84.49 |
