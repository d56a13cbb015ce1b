# Reference cell widths: lab1

Command: `make lab1` (or `.venv/bin/python -m olkeep.check lab1 --report`).
Stage wall times on this machine: build 44.1 s (cached cells count 0), one kit DRC run for all arrangements 22.4 s, DRC+LVS stage 32.3 s.
Kit static neighbours for comparison (sites): sg13g2_and2_1 5, sg13g2_or4_1 8.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | 8 | 8 (G=6) | OPTIMAL | 6 | 0.07 | 17.65 | 2 | 4 | clean | match |
| olk_dom_buf_nk | 6 | 6 (G=4) | OPTIMAL | 4 | 0.069 | 7.11 | 1 | 2 | clean | match |
| olk_dom_and2_k | 9 | 9 (G=7) | OPTIMAL | 7 | 0.156 | 19.23 | 4 | 8 | clean | match |
| olk_dom_and2_nk | 7 | 7 (G=5) | OPTIMAL | 5 | 0.084 | 8.64 | 2 | 4 | clean | match |
| olk_dom_and3_k | 10 | 10 (G=8) | OPTIMAL | 8 | 1.266 | 42.74 | 3 | 6 | clean | match |
| olk_dom_and3_nk | 8 | 8 (G=6) | OPTIMAL | 6 | 0.188 | 11.07 | 2 | 5 | clean | match |
| olk_dom_or2_k | 9 | 9 (G=7) | OPTIMAL | 7 | 0.806 | 34.13 | 2 | 4 | clean | match |
| olk_dom_or2_nk | 7 | 7 (G=5) | OPTIMAL | 5 | 0.143 | 10.49 | 2 | 4 | clean | match |
| olk_dom_or4_k | 11 | 11 (G=9) | OPTIMAL | 9 | 2.231 | 37.17 | 4 | 9 | clean | match |
| olk_dom_or4_nk | 9 | 9 (G=7) | OPTIMAL | 7 | 0.102 | 33.3 | 2 | 4 | clean | match |
| olk_dom_ao22_k | 11 | 11 (G=9) | OPTIMAL | 9 | 2.274 | 28.12 | 3 | 6 | clean | match |
| olk_dom_ao22_nk | 9 | 9 (G=7) | OPTIMAL | 7 | 0.143 | 19.68 | 3 | 6 | clean | match |
