# Generator benchmark (make bench-gen)

Command: `make bench-gen` — placer on all 22 cells (reports/placement.md), then every lab 1 cell built from scratch on one process (`.venv/bin/python -m olkeep.build lab1 -j 1`). Measured 2026-12-16 on the 8-core machine while other jobs ran; whole target 4 min 01 s wall.

Targets: placement proven optimal in under 10 s per cell (all 22: see placement.md, proof <= 0.6 s); routing under 60 s per lab 1 cell on one core.

```
  olk_dom_buf_k: 8 sites, route 15.56s, Metal2 4
  olk_dom_buf_nk: 6 sites, route 8.68s, Metal2 2
  olk_dom_and2_k: 9 sites, route 15.99s, Metal2 3
  olk_dom_and2_nk: 7 sites, route 15.84s, Metal2 2
  olk_dom_and3_k: 10 sites, route 41.85s, Metal2 4
  olk_dom_and3_nk: 8 sites, route 18.52s, Metal2 4
  olk_dom_or2_k: 9 sites, route 17.78s, Metal2 3
  olk_dom_or2_nk: 7 sites, route 11.69s, Metal2 2
  olk_dom_or4_k: 11 sites, route 17.79s, Metal2 3
  olk_dom_or4_nk: 9 sites, route 13.37s, Metal2 3
  olk_dom_ao22_k: 11 sites, route 14.43s, Metal2 5
  olk_dom_ao22_nk: 9 sites, route 16.62s, Metal2 4
[stage] build lab1: 211.6s wall
```
