# Placement: proven minimum widths

Regenerate: `.venv/bin/python -m olkeep.place --report`

Per cell: `.venv/bin/python -m olkeep.place <lab> <cell>` prints the rows.
G counts gate columns; sites = template.width_sites(2G+1). The lower bound is computed without the solver (gate nets per column, diffusion trails per row).
`proof s` is the time to prove G optimal; `solve s` adds the time-limited routability pass.

| lab | cell | devices | fingers | lower bound | G | sites | status | proof s | solve s |
|---|---|---|---|---|---|---|---|---|---|
| lab1 | olk_dom_buf_k | 6 | 10 | 8 | 8 | 10 | OPTIMAL | 0.04 | 0.19 |
| lab1 | olk_dom_buf_nk | 5 | 9 | 7 | 7 | 9 | OPTIMAL | 0.02 | 0.09 |
| lab1 | olk_dom_and2_k | 7 | 12 | 10 | 10 | 12 | OPTIMAL | 0.04 | 0.50 |
| lab1 | olk_dom_and2_nk | 6 | 11 | 9 | 9 | 11 | OPTIMAL | 0.04 | 0.50 |
| lab1 | olk_dom_and3_k | 8 | 14 | 12 | 12 | 14 | OPTIMAL | 0.06 | 3.24 |
| lab1 | olk_dom_and3_nk | 7 | 13 | 11 | 11 | 13 | OPTIMAL | 0.05 | 0.58 |
| lab1 | olk_dom_or2_k | 7 | 10 | 8 | 8 | 10 | OPTIMAL | 0.03 | 0.11 |
| lab1 | olk_dom_or2_nk | 6 | 9 | 7 | 7 | 9 | OPTIMAL | 0.03 | 0.09 |
| lab1 | olk_dom_or4_k | 9 | 12 | 10 | 10 | 12 | OPTIMAL | 0.04 | 0.33 |
| lab1 | olk_dom_or4_nk | 8 | 11 | 9 | 9 | 11 | OPTIMAL | 0.04 | 0.15 |
| lab1 | olk_dom_ao22_k | 9 | 16 | 14 | 14 | 16 | OPTIMAL | 0.08 | 5.10 |
| lab1 | olk_dom_ao22_nk | 8 | 15 | 13 | 13 | 15 | OPTIMAL | 0.07 | 3.49 |
| lab2 | olk_domfl_and2 | 6 | 10 | 9 | 9 | 11 | OPTIMAL | 0.03 | 0.17 |
| lab3 | olk_dr_xor2 | 15 | 24 | 20 | 20 | 23 | OPTIMAL | 0.29 | 5.40 |
| lab3 | olk_dr_mux2 | 15 | 24 | 20 | 20 | 23 | OPTIMAL | 0.14 | 5.18 |
| lab4 | olk_c2mos_latch | 8 | 8 | 5 | 5 | 7 | OPTIMAL | 0.02 | 0.05 |
| lab4 | olk_tspc_dff | 11 | 11 | 7 | 7 | 9 | OPTIMAL | 0.02 | 0.10 |
| lab5 | olk_tgms_dff | 16 | 16 | 8 | 10 | 12 | OPTIMAL | 0.42 | 2.46 |
| lab5 | olk_se10_dff | 10 | 10 | 7 | 7 | 9 | OPTIMAL | 0.03 | 0.09 |
| lab5 | olk_lp16_dff | 16 | 16 | 8 | 10 | 12 | OPTIMAL | 0.23 | 2.03 |
| lab5 | olk_ppi18_dff | 18 | 18 | 10 | 12 | 14 | OPTIMAL | 0.59 | 4.34 |
| lab6 | olk_crsa_dff | 21 | 22 | 14 | 14 | 16 | OPTIMAL | 0.25 | 3.57 |
