# Generator bench: what each reference cell's build costs

Command: `.venv/bin/python -m olkeep.build lab1 lab2 lab3 lab4 lab5 lab6 -j 3 --bench reports/bench-gen.md` (from the build records under build/cells; `rm -rf build/cells` first to measure from scratch). Each cell is built in its own process on one core; `CPU s` is that process's CPU time, `wall s` its wall time on the shared machine. Every solver call is bounded by the cell's work budget (olkeep/effort.py, olkeep/gen.py CELL_UNITS / V1_UNITS), so a cell's verdict is the same on any machine; `work units` is the part used by the engine that built it (v2, or v1 after v2 refused).

| lab | cell | built | sites | model | work units | CPU s | wall s |
|---|---|---|---|---|---|---|---|
| lab1 | olk_dom_buf_k | yes | 7 | T | 8.0 | 12.95 | 12.53 |
| lab1 | olk_dom_buf_nk | yes | 5 | ST | 3.92 | 5.89 | 5.22 |
| lab1 | olk_dom_and2_k | yes | 8 | T | 5.49 | 10.5 | 9.99 |
| lab1 | olk_dom_and2_nk | yes | 6 | T | 4.85 | 7.19 | 6.58 |
| lab1 | olk_dom_and3_k | yes | 9 | T | 9.2 | 14.58 | 14.07 |
| lab1 | olk_dom_and3_nk | yes | 7 | T | 10.14 | 15.88 | 15.33 |
| lab1 | olk_dom_or2_k | yes | 9 | C | 13.34 | 26.34 | 25.79 |
| lab1 | olk_dom_or2_nk | yes | 7 | C | 18.37 | 23.48 | 23.03 |
| lab1 | olk_dom_or4_k | yes | 11 | C | 39.22 | 54.32 | 55.09 |
| lab1 | olk_dom_or4_nk | yes | 9 | T | 9.31 | 17.88 | 17.23 |
| lab1 | olk_dom_ao22_k | yes | 10 | T | 18.3 | 28.21 | 27.31 |
| lab1 | olk_dom_ao22_nk | yes | 8 | T | 6.24 | 11.77 | 11.07 |
| lab2 | olk_domfl_and2 | yes | 8 | T | 9.68 | 17.04 | 16.2 |
| lab3 | olk_dr_xor2 | refused: RouteError: v2: olk_dr_xor2: no placement model routes (every model refused; 42 of 42 units): [('ST', 13, 'poly'), ('ST', 13, 'poly'), ('ST', 13, 'poly'), ('T', | - | - | - | 210.37 | 213.17 |
| lab3 | olk_dr_mux2 | yes | 18 | v1 | 36.64 | 135.94 | 137.38 |
| lab4 | olk_c2mos_latch | yes | 7 | T | 19.1 | 31.59 | 31.08 |
| lab4 | olk_tspc_dff | yes | 8 | ST | 17.15 | 33.13 | 32.92 |
| lab5 | olk_tgms_dff | refused: RouteError: v2: olk_tgms_dff: no placement model routes (work budget spent; 42 of 42 units): [('ST', 10, "olk_tgms_dff: no routing exists for nets ['CLK', 'CLK_ | - | - | - | 150.99 | 152.6 |
| lab5 | olk_se10_dff | yes | 9 | ST | 11.23 | 23.98 | 23.0 |
| lab5 | olk_lp16_dff | refused: RouteError: v2: olk_lp16_dff: no placement model routes (work budget spent; 42.02 of 42 units): [('T', None, 'minimum width not proven: model T, UNKNOWN at 10 s | - | - | - | 151.02 | 153.17 |
| lab5 | olk_ppi18_dff | refused: RouteError: v2: olk_ppi18_dff: no placement model routes (every model refused; 40 of 42 units): [('ST', None, 'minimum width not proven: model ST, UNKNOWN at 12 | - | - | - | 122.66 | 122.76 |
| lab6 | olk_crsa_dff | refused: RouteError: v2: olk_crsa_dff: no placement model routes (every model refused; 40 of 42 units): [('ST', None, 'minimum width not proven: model ST, UNKNOWN at 16  | - | - | - | 113.94 | 112.96 |
