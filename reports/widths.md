# Reference cell widths: lab1

Command: `make lab1` (or `.venv/bin/python -m olkeep.check lab1 --report`).
Stage wall times on this machine: build 0.0 s (cached cells count 0), one kit DRC run for all arrangements 19.9 s, DRC+LVS stage 27.8 s.
Kit static neighbours for comparison (sites): sg13g2_and2_1 5, sg13g2_or4_1 8.

| cell | sites | proven optimum (G gate columns) | status | non-solver bound on G | place s | route s | Metal2 shapes | vias | DRC (all arrangements) | LVS |
|---|---|---|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | 8 | 8 (G=6) | OPTIMAL | 6 | 0.18 | 13.73 | 2 | 4 | clean | match |
| olk_dom_buf_nk | 6 | 6 (G=4) | OPTIMAL | 4 | 0.102 | 11.86 | 2 | 4 | clean | match |
| olk_dom_and2_k | 9 | 9 (G=7) | OPTIMAL | 7 | 0.348 | 14.87 | 3 | 6 | clean | match |
| olk_dom_and2_nk | 7 | 7 (G=5) | OPTIMAL | 5 | 0.085 | 15.88 | 2 | 4 | clean | match |
| olk_dom_and3_k | 10 | 10 (G=8) | OPTIMAL | 8 | 0.732 | 35.4 | 6 | 12 | clean | match |
| olk_dom_and3_nk | 8 | 8 (G=6) | OPTIMAL | 6 | 0.162 | 25.49 | 2 | 4 | clean | match |
| olk_dom_or2_k | 9 | 9 (G=7) | OPTIMAL | 7 | 0.483 | 20.46 | 2 | 4 | clean | match |
| olk_dom_or2_nk | 7 | 7 (G=5) | OPTIMAL | 5 | 0.081 | 15.86 | 2 | 4 | clean | match |
| olk_dom_or4_k | 11 | 11 (G=9) | OPTIMAL | 9 | 0.78 | 19.33 | 3 | 7 | clean | match |
| olk_dom_or4_nk | 9 | 9 (G=7) | OPTIMAL | 7 | 0.103 | 17.94 | 2 | 4 | clean | match |
| olk_dom_ao22_k | 11 | 11 (G=9) | OPTIMAL | 9 | 0.862 | 15.58 | 3 | 6 | clean | match |
| olk_dom_ao22_nk | 9 | 9 (G=7) | OPTIMAL | 7 | 0.187 | 14.94 | 2 | 4 | clean | match |
