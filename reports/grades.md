# Reference grades

Each lab's reference cells, built from source and graded as submissions (`make` / `python -m olkeep all`, every corner: setup at mos_ff -40 C and the 150 C run included). `make` exits non-zero when a reference fails any check.

| lab | cell | score | failed | not run |
|---|---|---|---|---|
| lab1 | olk_dom_buf_k | 100 / 100 | - | - |
| lab1 | olk_dom_buf_nk | 100 / 100 | - | - |
| lab1 | olk_dom_and2_k | 100 / 100 | - | - |
| lab1 | olk_dom_and2_nk | 100 / 100 | - | - |
| lab1 | olk_dom_and3_k | 100 / 100 | - | - |
| lab1 | olk_dom_and3_nk | 100 / 100 | - | - |
| lab1 | olk_dom_or2_k | 100 / 100 | - | - |
| lab1 | olk_dom_or2_nk | 100 / 100 | - | - |
| lab1 | olk_dom_or4_k | 100 / 100 | - | - |
| lab1 | olk_dom_or4_nk | 100 / 100 | - | - |
| lab1 | olk_dom_ao22_k | 100 / 100 | - | - |
| lab1 | olk_dom_ao22_nk | 100 / 100 | - | - |
| lab2 | olk_domfl_and2 | 100 / 100 | - | - |
| lab3 | olk_dr_xor2 | not built | RouteError: olk_dr_xor2: no routing exists for nets ['A', 'A_N', 'B', 'B_N', 'CL | |
| lab3 | olk_dr_mux2 | 100 / 100 | - | - |
| lab4 | olk_c2mos_latch | 100 / 100 | - | - |
| lab4 | olk_tspc_dff | 100 / 100 | - | - |
| lab5 | olk_tgms_dff | not built | RouteError: olk_tgms_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q',  | |
| lab5 | olk_lp16_dff | not built | RouteError: olk_lp16_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q',  | |
| lab5 | olk_ppi18_dff | not built | RouteError: olk_ppi18_dff: no routing exists for nets ['CLK', 'CLK_N', 'D', 'Q', | |
| lab5 | olk_se10_dff | 100 / 100 | - | - |
| lab6 | olk_crsa_dff | not built | RouteError: olk_crsa_dff: no routing exists for nets ['CLK', 'D', 'D_N', 'Q', 'Q | |
