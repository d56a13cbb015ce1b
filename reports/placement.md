# Placement: proven minimum widths

Regenerate: `.venv/bin/python -m olkeep.place --report`

Per cell: `.venv/bin/python -m olkeep.place <lab> <cell> [--model M]` prints the rows.
Positions are in um (olkeep/place.py): gates share a contacted diffusion at 0.51, an uncontacted one (a node with no other connection) at 0.31, a break costs 1.02, edges 0.515. Each column gives the proven minimum width in sites of one model; a proof is the smallest width W with every narrower one infeasible. Models: ST = split gates + tight (uncontacted) stacks, no gate with both neighbours at the tight pitch; T = tight stacks as in ST, no split gates; S = split gates, every shared node contacted; C = one gate net per column, every node contacted. The bound is computed without the solver (row spans of diffusion trails). Which model a reference cell is built from (the richest one whose placement routes) is in reports/widths.md.

| lab | cell | devices | fingers | ST sites (bound, proof s) | T sites (bound, proof s) | S sites (bound, proof s) | C sites (bound, proof s) |
|---|---|---|---|---|---|---|---|
| lab1 | olk_dom_buf_k | 7 | 8 | 6 (6, 0.17) | 7 (6, 0.26) | 7 (7, 0.13) | 8 (8, 0.09) |
| lab1 | olk_dom_buf_nk | 5 | 6 | 5 (5, 0.06) | 5 (5, 0.06) | 5 (5, 0.04) | 6 (6, 0.11) |
| lab1 | olk_dom_and2_k | 8 | 9 | 6 (6, 0.40) | 8 (7, 1.71) | 7 (7, 0.38) | 9 (9, 0.40) |
| lab1 | olk_dom_and2_nk | 6 | 7 | 5 (5, 0.29) | 6 (5, 0.62) | 6 (6, 0.26) | 7 (7, 0.27) |
| lab1 | olk_dom_and3_k | 9 | 10 | 6 (6, 0.48) | 9 (7, 5.04) | 7 (7, 0.14) | 10 (10, 0.13) |
| lab1 | olk_dom_and3_nk | 7 | 8 | 6 (6, 0.12) | 7 (6, 0.37) | 7 (7, 0.15) | 8 (8, 0.13) |
| lab1 | olk_dom_or2_k | 8 | 9 | 6 (6, 0.12) | 8 (7, 0.78) | 7 (7, 0.25) | 9 (9, 0.27) |
| lab1 | olk_dom_or2_nk | 6 | 7 | 6 (6, 0.07) | 6 (6, 0.10) | 6 (6, 0.08) | 7 (7, 0.09) |
| lab1 | olk_dom_or4_k | 10 | 11 | 8 (8, 1.10) | 10 (8, 10.56) | 8 (8, 0.36) | 11 (11, 0.40) |
| lab1 | olk_dom_or4_nk | 8 | 9 | 8 (8, 0.38) | 9 (8, 2.07) | 8 (8, 0.28) | 9 (9, 0.25) |
| lab1 | olk_dom_ao22_k | 10 | 11 | 7 (7, 0.40) | 10 (8, 11.11) | 8 (8, 0.18) | 11 (11, 0.27) |
| lab1 | olk_dom_ao22_nk | 8 | 9 | 7 (7, 0.13) | 8 (7, 0.59) | 8 (8, 0.43) | 9 (9, 0.21) |
| lab2 | olk_domfl_and2 | 7 | 8 | 6 (6, 0.11) | 8 (7, 0.31) | 7 (7, 0.09) | 9 (9, 0.10) |
| lab3 | olk_dr_xor2 | 15 | 17 | 13 (13, 7.01) | not proven: minimum width not proven: model T, UNKNOWN at 13 sites (dete | 13 (13, 6.93) | 16 (16, 3.43) |
| lab3 | olk_dr_mux2 | 15 | 17 | 13 (13, 5.84) | not proven: minimum width not proven: model T, UNKNOWN at 13 sites (dete | 13 (13, 4.89) | 16 (16, 2.39) |
| lab4 | olk_c2mos_latch | 8 | 8 | 6 (6, 0.13) | 7 (6, 0.74) | 7 (7, 0.35) | 7 (7, 0.31) |
| lab4 | olk_tspc_dff | 11 | 11 | 8 (8, 0.88) | 8 (8, 1.23) | 9 (9, 1.28) | 9 (9, 0.65) |
| lab5 | olk_tgms_dff | 16 | 16 | 10 (10, 10.70) | not proven: minimum width not proven: model T, UNKNOWN at 10 sites (dete | 10 (10, 12.41) | not proven: minimum width not proven: model C, UNKNOWN at 11 sites (dete |
| lab5 | olk_se10_dff | 10 | 10 | 9 (9, 0.56) | 9 (9, 0.65) | 9 (9, 0.42) | 9 (9, 0.42) |
| lab5 | olk_lp16_dff | 16 | 16 | 9 (9, 15.91) | not proven: minimum width not proven: model T, UNKNOWN at 10 sites (dete | 10 (10, 10.24) | not proven: minimum width not proven: model C, UNKNOWN at 11 sites (dete |
| lab5 | olk_ppi18_dff | 18 | 18 | not proven: minimum width not proven: model ST, UNKNOWN at 12 sites (det | not proven: minimum width not proven: model T, UNKNOWN at 12 sites (dete | not proven: minimum width not proven: model S, UNKNOWN at 12 sites (dete | not proven: minimum width not proven: model C, UNKNOWN at 12 sites (dete |
| lab6 | olk_crsa_dff | 21 | 22 | not proven: minimum width not proven: model ST, UNKNOWN at 16 sites (det | not proven: minimum width not proven: model T, UNKNOWN at 16 sites (dete | not proven: minimum width not proven: model S, UNKNOWN at 16 sites (dete | not proven: minimum width not proven: model C, UNKNOWN at 16 sites (dete |
