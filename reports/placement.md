# Placement: proven minimum widths

Regenerate: `.venv/bin/python -m olkeep.place --report`

Per cell: `.venv/bin/python -m olkeep.place <lab> <cell>` prints the rows.
G counts gate columns; sites = template.width_sites(2G+1). The lower bound is computed without the solver (gate nets per column, diffusion trails per row).
`proof s` is the time to prove G optimal; `solve s` adds the time-limited routability pass.

| lab | cell | devices | fingers | lower bound | G | sites | status | proof s | solve s |
|---|---|---|---|---|---|---|---|---|---|
| lab1 | olk_dom_buf_k | 7 | 8 | 6 | 6 | 8 | OPTIMAL | 0.02 | 0.06 |
| lab1 | olk_dom_buf_nk | 5 | 6 | 4 | 4 | 6 | OPTIMAL | 0.01 | 0.03 |
| lab1 | olk_dom_and2_k | 8 | 9 | 7 | 7 | 9 | OPTIMAL | 0.02 | 0.16 |
| lab1 | olk_dom_and2_nk | 6 | 7 | 5 | 5 | 7 | OPTIMAL | 0.01 | 0.04 |
| lab1 | olk_dom_and3_k | 9 | 10 | 8 | 8 | 10 | OPTIMAL | 0.02 | 0.18 |
| lab1 | olk_dom_and3_nk | 7 | 8 | 6 | 6 | 8 | OPTIMAL | 0.02 | 0.06 |
| lab1 | olk_dom_or2_k | 8 | 9 | 7 | 7 | 9 | OPTIMAL | 0.02 | 0.18 |
| lab1 | olk_dom_or2_nk | 6 | 7 | 5 | 5 | 7 | OPTIMAL | 0.01 | 0.04 |
| lab1 | olk_dom_or4_k | 10 | 11 | 9 | 9 | 11 | OPTIMAL | 0.03 | 0.27 |
| lab1 | olk_dom_or4_nk | 8 | 9 | 7 | 7 | 9 | OPTIMAL | 0.02 | 0.07 |
| lab1 | olk_dom_ao22_k | 10 | 11 | 9 | 9 | 11 | OPTIMAL | 0.03 | 0.39 |
| lab1 | olk_dom_ao22_nk | 8 | 9 | 7 | 7 | 9 | OPTIMAL | 0.02 | 0.08 |
| lab2 | olk_domfl_and2 | 7 | 8 | 7 | 7 | 9 | OPTIMAL | 0.02 | 0.09 |
| lab3 | olk_dr_xor2 | 15 | 17 | 14 | 14 | 16 | OPTIMAL | 0.06 | 5.09 |
| lab3 | olk_dr_mux2 | 15 | 17 | 14 | 14 | 16 | OPTIMAL | 0.07 | 5.10 |
| lab4 | olk_c2mos_latch | 8 | 8 | 5 | 5 | 7 | OPTIMAL | 0.01 | 0.04 |
| lab4 | olk_tspc_dff | 11 | 11 | 7 | 7 | 9 | OPTIMAL | 0.02 | 0.09 |
| lab5 | olk_tgms_dff | 16 | 16 | 8 | 10 | 12 | OPTIMAL | 0.23 | 2.32 |
| lab5 | olk_se10_dff | 10 | 10 | 7 | 7 | 9 | OPTIMAL | 0.02 | 0.07 |
| lab5 | olk_lp16_dff | 16 | 16 | 8 | 10 | 12 | OPTIMAL | 0.25 | 2.58 |
| lab5 | olk_ppi18_dff | 18 | 18 | 10 | 12 | 14 | OPTIMAL | 0.51 | 5.54 |
| lab6 | olk_crsa_dff | 21 | 22 | 14 | 14 | 16 | OPTIMAL | 0.18 | 5.21 |
