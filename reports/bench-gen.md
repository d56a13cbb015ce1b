# Generator bench: what each reference cell's build costs

Command: `.venv/bin/python -m olkeep.build lab1 lab2 lab3 lab4 lab5 lab6 -j 3 --bench reports/bench-gen.md` (from the build records under build/cells; `rm -rf build/cells` first to measure from scratch). Each cell is built in its own process on one core; `CPU s` is that process's CPU time, `wall s` its wall time on the shared machine. Every solver call is bounded by the cell's work budget (olkeep/effort.py, olkeep/gen.py CELL_UNITS / V1_UNITS), so a cell's verdict is the same on any machine; `work units` is the part used by the engine that built it (v2, or v1 after v2 refused).

| lab | cell | built | sites | model | work units | CPU s | wall s |
|---|---|---|---|---|---|---|---|
| lab1 | olk_dom_buf_k | yes | 10 | T | 16.98 | 30.95 | 44.53 |
| lab1 | olk_dom_buf_nk | yes | 7 | ST | 11.73 | 15.4 | 16.73 |
| lab1 | olk_dom_and2_k | yes | 11 | T | 34.33 | 46.79 | 56.54 |
| lab1 | olk_dom_and2_nk | yes | 6 | T | 42.0 | 48.88 | 60.4 |
| lab1 | olk_dom_and3_k | yes | 9 | T | 10.86 | 18.16 | 18.74 |
| lab1 | olk_dom_and3_nk | yes | 7 | T | 27.07 | 32.62 | 37.93 |
| lab1 | olk_dom_or2_k | yes | 9 | C | 24.93 | 42.58 | 52.32 |
| lab1 | olk_dom_or2_nk | yes | 7 | C | 42.0 | 61.37 | 75.42 |
| lab1 | olk_dom_or4_k | yes | 11 | C | 42.0 | 71.53 | 83.61 |
| lab1 | olk_dom_or4_nk | yes | 9 | T | 18.66 | 28.37 | 36.79 |
| lab1 | olk_dom_ao22_k | yes | 10 | T | 17.75 | 27.61 | 26.47 |
| lab1 | olk_dom_ao22_nk | yes | 8 | T | 7.99 | 15.32 | 14.12 |
| lab2 | olk_domfl_and2 | yes | 8 | T | 6.59 | 13.17 | 12.14 |
| lab3 | olk_dr_xor2 | refused: RouteError: v2: olk_dr_xor2: no placement model routes (every model refused; 42 of 42 units): [('ST', 13, 'poly'), ('ST', 13, 'poly'), ('ST', 13, 'poly'), ('T', | - | - | - | 127.54 | 128.32 |
| lab3 | olk_dr_mux2 | yes | 18 | v1 | 36.64 | 117.26 | 117.8 |
| lab4 | olk_c2mos_latch | yes | 7 | T | 42.0 | 47.98 | 47.01 |
| lab4 | olk_tspc_dff | yes | 8 | ST | 35.81 | 44.01 | 42.98 |
| lab5 | olk_tgms_dff | refused: RouteError: v2: olk_tgms_dff: no placement model routes (every model refused; 42 of 42 units): [('ST', 10, "olk_tgms_dff: no routing exists for nets ['CLK', 'CL | - | - | - | 139.77 | 143.13 |
| lab5 | olk_se10_dff | yes | 9 | ST | 35.61 | 57.33 | 59.76 |
| lab5 | olk_lp16_dff | refused: RouteError: v2: olk_lp16_dff: no placement model routes (work budget spent; 42 of 42 units): [('T', None, 'minimum width not proven: model T, UNKNOWN at 11 site | - | - | - | 98.26 | 100.88 |
| lab5 | olk_ppi18_dff | refused: RouteError: v2: olk_ppi18_dff: no placement model routes (work budget spent; 42 of 42 units): [('ST', None, 'minimum width not proven: model ST, UNKNOWN at 12 s | - | - | - | 100.22 | 103.07 |
| lab6 | olk_crsa_dff | refused: RouteError: v2: olk_crsa_dff: no placement model routes (work budget spent; 42.04 of 42 units): [('ST', None, 'minimum width not proven: model ST, UNKNOWN at 16 | - | - | - | 103.34 | 102.14 |
