# Unmet figures

The one list of figures the project aims at and does not yet meet. Nothing else in the
project is skipped, waived or marked expected-to-fail: a figure passes its test or has a row
here. `.ci/run` prints this list first; `make release` refuses while it holds a row;
`tests/test_unmet.py` (and `make unmet`) checks it both ways: every figure measured unmet has
a row, and every row is still unmet when measured (remove a row once its figure is met).
The `id` names the measure (olkeep/unmet.py): `build`/`width` from the reference builds,
`report` from a report line marked **NOT met**, `grade` from reports/grades.md, `access`/`metal2`/
`blockage` from olkeep/access.py on the built references (every signal pin has an on-track Via1
point; no Metal2 in lab 1 and 2 cells; at most 20 % of the Metal2 tracks over a cell blocked).

| id | figure | aim | measured | command | cause |
|---|---|---|---|---|---|
| build olk_dr_xor2 | lab 3 dual-rail XOR2 reference builds (routed, DRC/LVS clean) | builds | RouteError: no routing exists | `make lab3` | channel out of capacity without poly routing (issue 12) |
| build olk_tgms_dff | lab 5 16T TG master-slave FF builds | builds | RouteError: no routing exists | `make lab5` | issue 12 |
| build olk_lp16_dff | lab 5 16T low-power FF builds | builds | RouteError: no routing exists | `make lab5` | issue 12 |
| build olk_ppi18_dff | lab 5 18T push-pull-isolation FF builds | builds | RouteError: no routing exists | `make lab5` | issue 12 |
| build olk_crsa_dff | lab 6 21T charge-recycling SAFF builds | builds | RouteError: no routing exists | `make lab6` | issue 12 |
| width olk_dr_mux2 | reference width equals the placer's proven optimum | 16 sites | 18 sites | `make lab3` | the optimum placement does not route (issue 12) |
| width olk_se10_dff | reference width equals the placer's proven optimum | 9 sites | 10 sites | `make lab5` | the optimum placement does not route (issue 12) |
| report lab1.md: extracted olk_dom_and2_k CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C | domino olk_dom_and2_k CLK->X vs kit sg13g2_and2_1 worst arc, equal data-input capacitance, extracted tt 27 C | <= 0.9 | 0.905 (139.8 / 154.6 ps) | `make lab1-report` | 2 data NMOS + foot in series, data pin at the kit's capacitance: logical effort 0.55 before parasitics; extracted wiring on dyn (labs/lab1/README.md) (issue 14) |
| report lab1.md: extracted olk_dom_and2_k data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C | domino olk_dom_and2_k data->X vs kit sg13g2_and2_1 worst arc, equal data-input capacitance, extracted tt 27 C | <= 0.6 | 0.850 (131.4 / 154.6 ps) | `make lab1-report` | 2 data NMOS + foot in series, data pin at the kit's capacitance: logical effort 0.55 before parasitics; extracted wiring on dyn (labs/lab1/README.md) (issue 14) |
| report lab1.md: extracted olk_dom_and2_nk data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C | domino olk_dom_and2_nk data->X vs kit sg13g2_and2_1 worst arc, equal data-input capacitance, extracted tt 27 C | <= 0.6 | 0.765 (118.3 / 154.6 ps) | `make lab1-report` | 2 data NMOS + foot in series, data pin at the kit's capacitance: logical effort 0.55 before parasitics; extracted wiring on dyn (labs/lab1/README.md) (issue 14) |
| report lab1.md: extracted olk_dom_and3_k CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C | domino olk_dom_and3_k CLK->X vs kit sg13g2_and2_1 worst arc, equal data-input capacitance, extracted tt 27 C | <= 0.9 | 1.152 (178.0 / 154.6 ps) | `make lab1-report` | series stack of 3 data NMOS + foot: logical effort alone puts it at 0.65 (labs/lab1/README.md) (issue 14) |
| report lab1.md: extracted olk_dom_and3_k data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C | domino olk_dom_and3_k data->X vs kit sg13g2_and2_1 worst arc, equal data-input capacitance, extracted tt 27 C | <= 0.6 | 1.085 (167.7 / 154.6 ps) | `make lab1-report` | series stack of 3 data NMOS + foot: logical effort alone puts it at 0.65 (labs/lab1/README.md) (issue 14) |
| report lab1.md: extracted olk_dom_and3_nk CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C | domino olk_dom_and3_nk CLK->X vs kit sg13g2_and2_1 worst arc, equal data-input capacitance, extracted tt 27 C | <= 0.9 | 0.993 (153.5 / 154.6 ps) | `make lab1-report` | series stack of 3 data NMOS + foot: logical effort alone puts it at 0.65 (labs/lab1/README.md) (issue 14) |
| report lab1.md: extracted olk_dom_and3_nk data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C | domino olk_dom_and3_nk data->X vs kit sg13g2_and2_1 worst arc, equal data-input capacitance, extracted tt 27 C | <= 0.6 | 0.948 (146.5 / 154.6 ps) | `make lab1-report` | series stack of 3 data NMOS + foot: logical effort alone puts it at 0.65 (labs/lab1/README.md) (issue 14) |
| access olk_dom_buf_k | lab1 olk_dom_buf_k: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 3 of 3 signal pins without an on-track point (A, CLK, X) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_dom_buf_k | lab1 olk_dom_buf_k: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 14/14 tracks (100 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| metal2 olk_dom_buf_k | lab1 olk_dom_buf_k: no Metal2 in a lab 1 or lab 2 cell | 0 % of the area | Metal2 on 26.6 % of the area | `python -m olkeep.access --report` | today's router uses Metal2 for in-cell nets (issue 12) |
| access olk_dom_buf_nk | lab1 olk_dom_buf_nk: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 3 of 3 signal pins without an on-track point (A, CLK, X) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_dom_buf_nk | lab1 olk_dom_buf_nk: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 11/12 tracks (92 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| metal2 olk_dom_buf_nk | lab1 olk_dom_buf_nk: no Metal2 in a lab 1 or lab 2 cell | 0 % of the area | Metal2 on 22.2 % of the area | `python -m olkeep.access --report` | today's router uses Metal2 for in-cell nets (issue 12) |
| access olk_dom_and2_k | lab1 olk_dom_and2_k: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 4 of 4 signal pins without an on-track point (A, B, CLK, X) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_dom_and2_k | lab1 olk_dom_and2_k: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 13/13 tracks (100 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| metal2 olk_dom_and2_k | lab1 olk_dom_and2_k: no Metal2 in a lab 1 or lab 2 cell | 0 % of the area | Metal2 on 28.9 % of the area | `python -m olkeep.access --report` | today's router uses Metal2 for in-cell nets (issue 12) |
| access olk_dom_and2_nk | lab1 olk_dom_and2_nk: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 4 of 4 signal pins without an on-track point (A, B, CLK, X) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_dom_and2_nk | lab1 olk_dom_and2_nk: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 10/11 tracks (91 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| metal2 olk_dom_and2_nk | lab1 olk_dom_and2_nk: no Metal2 in a lab 1 or lab 2 cell | 0 % of the area | Metal2 on 27.9 % of the area | `python -m olkeep.access --report` | today's router uses Metal2 for in-cell nets (issue 12) |
| access olk_dom_and3_k | lab1 olk_dom_and3_k: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 5 of 5 signal pins without an on-track point (A, B, C, CLK, X) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_dom_and3_k | lab1 olk_dom_and3_k: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 14/14 tracks (100 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| metal2 olk_dom_and3_k | lab1 olk_dom_and3_k: no Metal2 in a lab 1 or lab 2 cell | 0 % of the area | Metal2 on 25.3 % of the area | `python -m olkeep.access --report` | today's router uses Metal2 for in-cell nets (issue 12) |
| access olk_dom_and3_nk | lab1 olk_dom_and3_nk: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 4 of 5 signal pins without an on-track point (A, B, C, X) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_dom_and3_nk | lab1 olk_dom_and3_nk: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 9/12 tracks (75 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| metal2 olk_dom_and3_nk | lab1 olk_dom_and3_nk: no Metal2 in a lab 1 or lab 2 cell | 0 % of the area | Metal2 on 21.2 % of the area | `python -m olkeep.access --report` | today's router uses Metal2 for in-cell nets (issue 12) |
| access olk_dom_or2_k | lab1 olk_dom_or2_k: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 4 of 4 signal pins without an on-track point (A, B, CLK, X) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_dom_or2_k | lab1 olk_dom_or2_k: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 14/14 tracks (100 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| metal2 olk_dom_or2_k | lab1 olk_dom_or2_k: no Metal2 in a lab 1 or lab 2 cell | 0 % of the area | Metal2 on 18.7 % of the area | `python -m olkeep.access --report` | today's router uses Metal2 for in-cell nets (issue 12) |
| access olk_dom_or2_nk | lab1 olk_dom_or2_nk: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 4 of 4 signal pins without an on-track point (A, B, CLK, X) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_dom_or2_nk | lab1 olk_dom_or2_nk: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 11/13 tracks (85 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| metal2 olk_dom_or2_nk | lab1 olk_dom_or2_nk: no Metal2 in a lab 1 or lab 2 cell | 0 % of the area | Metal2 on 21.9 % of the area | `python -m olkeep.access --report` | today's router uses Metal2 for in-cell nets (issue 12) |
| access olk_dom_or4_k | lab1 olk_dom_or4_k: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 6 of 6 signal pins without an on-track point (A, B, C, CLK, D, X) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_dom_or4_k | lab1 olk_dom_or4_k: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 14/14 tracks (100 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| metal2 olk_dom_or4_k | lab1 olk_dom_or4_k: no Metal2 in a lab 1 or lab 2 cell | 0 % of the area | Metal2 on 24.0 % of the area | `python -m olkeep.access --report` | today's router uses Metal2 for in-cell nets (issue 12) |
| access olk_dom_or4_nk | lab1 olk_dom_or4_nk: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 6 of 6 signal pins without an on-track point (A, B, C, CLK, D, X) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_dom_or4_nk | lab1 olk_dom_or4_nk: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 10/12 tracks (83 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| metal2 olk_dom_or4_nk | lab1 olk_dom_or4_nk: no Metal2 in a lab 1 or lab 2 cell | 0 % of the area | Metal2 on 25.1 % of the area | `python -m olkeep.access --report` | today's router uses Metal2 for in-cell nets (issue 12) |
| access olk_dom_ao22_k | lab1 olk_dom_ao22_k: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 6 of 6 signal pins without an on-track point (A1, A2, B1, B2, CLK, X) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_dom_ao22_k | lab1 olk_dom_ao22_k: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 14/15 tracks (93 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| metal2 olk_dom_ao22_k | lab1 olk_dom_ao22_k: no Metal2 in a lab 1 or lab 2 cell | 0 % of the area | Metal2 on 23.1 % of the area | `python -m olkeep.access --report` | today's router uses Metal2 for in-cell nets (issue 12) |
| access olk_dom_ao22_nk | lab1 olk_dom_ao22_nk: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 6 of 6 signal pins without an on-track point (A1, A2, B1, B2, CLK, X) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_dom_ao22_nk | lab1 olk_dom_ao22_nk: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 13/13 tracks (100 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| metal2 olk_dom_ao22_nk | lab1 olk_dom_ao22_nk: no Metal2 in a lab 1 or lab 2 cell | 0 % of the area | Metal2 on 25.7 % of the area | `python -m olkeep.access --report` | today's router uses Metal2 for in-cell nets (issue 12) |
| access olk_domfl_and2 | lab2 olk_domfl_and2: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 4 of 4 signal pins without an on-track point (A, B, CLKD, X) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_domfl_and2 | lab2 olk_domfl_and2: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 10/11 tracks (91 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| metal2 olk_domfl_and2 | lab2 olk_domfl_and2: no Metal2 in a lab 1 or lab 2 cell | 0 % of the area | Metal2 on 22.3 % of the area | `python -m olkeep.access --report` | today's router uses Metal2 for in-cell nets (issue 12) |
| access olk_dr_mux2 | lab3 olk_dr_mux2: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 9 of 9 signal pins without an on-track point (A0, A0_N, A1, A1_N, CLK, S, S_N, X, X_N) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_dr_mux2 | lab3 olk_dr_mux2: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 17/19 tracks (89 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| access olk_c2mos_latch | lab4 olk_c2mos_latch: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 3 of 3 signal pins without an on-track point (CLK, D, Q) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_c2mos_latch | lab4 olk_c2mos_latch: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 7/8 tracks (88 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| access olk_tspc_dff | lab4 olk_tspc_dff: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 3 of 3 signal pins without an on-track point (CLK, D, Q) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_tspc_dff | lab4 olk_tspc_dff: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 9/10 tracks (90 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| access olk_se10_dff | lab5 olk_se10_dff: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 5 of 5 signal pins without an on-track point (CLK, CLK_N, D, Q, Q_N) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_se10_dff | lab5 olk_se10_dff: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 9/11 tracks (82 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
