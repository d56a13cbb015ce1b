# Unmet figures

The one list of figures the project aims at and does not yet meet. Nothing else in the
project is skipped, waived or marked expected-to-fail: a figure passes its test or has a row
here. `.ci/run` prints this list first; `make release` refuses while it holds a row;
`tests/test_unmet.py` (and `make unmet`) checks it both ways: every figure measured unmet has
a row, and every row is still unmet when measured (remove a row once its figure is met).
The `id` names the measure (olkeep/unmet.py): `build`/`width` from the reference builds,
`report` from a report line marked **NOT met**, `grade` from reports/grades.md.

| id | figure | aim | measured | command | cause |
|---|---|---|---|---|---|
| build olk_dr_xor2 | lab 3 dual-rail XOR2 reference builds (routed, DRC/LVS clean) | builds | RouteError: no routing exists | `make lab3` | channel out of capacity without poly routing (issue 12) |
| build olk_tgms_dff | lab 5 16T TG master-slave FF builds | builds | RouteError: no routing exists | `make lab5` | issue 12 |
| build olk_lp16_dff | lab 5 16T low-power FF builds | builds | RouteError: no routing exists | `make lab5` | issue 12 |
| build olk_ppi18_dff | lab 5 18T push-pull-isolation FF builds | builds | RouteError: no routing exists | `make lab5` | issue 12 |
| build olk_crsa_dff | lab 6 21T charge-recycling SAFF builds | builds | RouteError: no routing exists | `make lab6` | issue 12 |
| sites lab1 | lab 1's twelve reference cells, total width (issue 12) | <= 84 sites | 96 sites | `make lab1` | Metal1-only routing finds no routing for the split-gate (ST) placements (76 sites in all) with today's sizing (0.90 um N stacks, 1.06 um P fingers leave no channel room for split-column pads); or2_k/nk and or4_k fall back to model C |
| sites olk_dr_mux2 | lab 3 dual-rail MUX2 width (issue 12) | <= 16 sites | 18 sites | `make lab3` | built by the v1 fallback (Metal2, widened); v2 does not route it Metal1-only |
| width olk_dr_mux2 | reference width equals the placer's proven optimum | 16 sites | 18 sites | `make lab3` | the optimum placement does not route (issue 12) |
| width olk_se10_dff | reference width equals the placer's proven optimum | 9 sites | 10 sites | `make lab5` | the optimum placement does not route (issue 12) |
| report lab1.md: extracted olk_dom_and2_k evaluate <= 0.6 x extracted sg13g2_and2_1, tt 27 C | domino AND2 (keeper) evaluate delay vs kit static AND2 | <= 0.6 | 1.04 | `make lab1-report` | single-finger 0.9 um stacks, 96.6 ps clock slew (issue 14) |
| report lab1.md: extracted olk_dom_and2_nk evaluate <= 0.6 x extracted sg13g2_and2_1, tt 27 C | domino AND2 (no keeper) evaluate delay vs kit static AND2 | <= 0.6 | 0.90 | `make lab1-report` | as above (issue 14) |
