# Characterization of the reference cells

Regenerate: `make liberty` (cached by extracted netlist + deck); the wall time below comes from `python -m olkeep.views liberty -j 3 --force` (cache ignored; `make bench-char`): 3 ngspice sessions at a time on a shared 8-core machine. One session per cell and corner; each table point is its own transient run in it (olkeep/views/runs.py); setup/hold take 3 more sessions per cell (n-section rounds, each copy its own run: olkeep/views/constraints.py).

| corner | kit name | cells | tables simulated (rest cached) | ngspice s of the tables | ngspice s of setup/hold | wall s of this run |
|---|---|---|---|---|---|---|
| typ | typ_1p20V_25C | 17 | 17 | 234 | 250 | 168 |
| slow | slow_1p08V_125C | 17 | 17 | 231 | 256 | 171 |
| fast | fast_1p32V_m40C | 17 | 17 | 317 | 362 | 236 |

Before (commit 4fa6681, every table point an instance of one circuit per session, flip-flop setup/hold on one bench deck per round): typ alone 1087 s wall with `python -m olkeep.views liberty --corner typ -j 7`; the three corners' ngspice sessions took 6334 s (tables) + 4576 s (domino constraint rounds) + the flip-flop searches, at least 61 min with 3 sessions at a time.

Where the time went before (olk_dom_and2_k, typ, its 52 instances in one circuit, ngspice `rusage all`): 5919 Newton iterations at 2084 time points, 20 s of the 28 s evaluating the devices of every instance at every point; each instance alone takes about 1600 iterations at 600-700 points, and loading a circuit about 0.17 s: hence one run per point, the circuit loaded once and altered (olkeep/views/runs.py).

How far the run-per-point numerics (reltol 1e-4, trtol 0.05, 50 ps step cap) move the typ tables from the one-circuit sessions before, and how far each is from a 2 ps / reltol 1e-5 run: reports/char-accuracy.md (`python -m olkeep.views.libdiff --report`).

Per cell (ngspice seconds of its sessions):

| cell | typ tables s | typ setup/hold s | slow tables s | slow setup/hold s | fast tables s | fast setup/hold s |
|---|---|---|---|---|---|---|
| olk_c2mos_latch | 34 | 17 | 36 | 20 | 43 | 22 |
| olk_dom_and2_k | 6 | 14 | 7 | 14 | 11 | 21 |
| olk_dom_and2_nk | 7 | 13 | 5 | 12 | 9 | 13 |
| olk_dom_and3_k | 7 | 22 | 7 | 25 | 11 | 33 |
| olk_dom_and3_nk | 6 | 18 | 6 | 19 | 10 | 31 |
| olk_dom_ao22_k | 10 | 18 | 9 | 18 | 13 | 26 |
| olk_dom_ao22_nk | 8 | 14 | 8 | 14 | 10 | 21 |
| olk_dom_buf_k | 6 | 7 | 5 | 6 | 10 | 12 |
| olk_dom_buf_nk | 7 | 5 | 5 | 5 | 6 | 6 |
| olk_dom_or2_k | 7 | 7 | 7 | 8 | 11 | 11 |
| olk_dom_or2_nk | 5 | 9 | 5 | 6 | 10 | 11 |
| olk_dom_or4_k | 10 | 10 | 9 | 9 | 13 | 13 |
| olk_dom_or4_nk | 7 | 8 | 7 | 8 | 10 | 10 |
| olk_domfl_and2 | 19 | 10 | 21 | 10 | 27 | 16 |
| olk_dr_mux2 | 39 | 34 | 38 | 43 | 50 | 59 |
| olk_se10_dff | 28 | 21 | 26 | 22 | 32 | 28 |
| olk_tspc_dff | 28 | 22 | 29 | 19 | 43 | 28 |

Wall time (characterization of all cells, three corners, under 10 min): 9.6 min with 3 sessions at a time: met.

## What each Liberty offers

A table point fails when the output does not reach 10 % / 90 % of VDD (or a flip-flop does not capture). Each arc offers the largest rectangle of the kit's slews x loads that passed; the input's max_transition and the output's max_capacitance say where it stops.

| corner | cell | arc | slews x loads | max slew ns | max load pF | first failure |
|---|---|---|---|---|---|---|
| typ | olk_c2mos_latch | CLK>Q | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_c2mos_latch | D>Q | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_dom_and2_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_dom_and2_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_dom_and3_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_dom_and3_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_dom_ao22_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_dom_ao22_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_dom_buf_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_dom_buf_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_dom_or2_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_dom_or2_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_dom_or4_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_dom_or4_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_domfl_and2 | A>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_domfl_and2 | B>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_dr_mux2 | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_dr_mux2 | CLK>X_N | 7 x 7 | 2.5074 | 0.3 | - |
| typ | olk_se10_dff | CLK>Q/Q_N | 7 x 2 | 2.5074 | 0.0234 | Q fall at 9.02 ns: settled 1.20 V |
| typ | olk_tspc_dff | CLK>Q | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_c2mos_latch | CLK>Q | 7 x 6 | 2.5074 | 0.18 | Q rise at 6.51 ns: settled 0.79 V |
| slow | olk_c2mos_latch | D>Q | 7 x 6 | 2.5074 | 0.18 | Q rise at 4.53 ns: settled 0.93 V |
| slow | olk_dom_and2_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_dom_and2_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_dom_and3_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_dom_and3_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_dom_ao22_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_dom_ao22_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_dom_buf_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_dom_buf_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_dom_or2_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_dom_or2_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_dom_or4_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_dom_or4_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_domfl_and2 | A>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_domfl_and2 | B>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_dr_mux2 | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_dr_mux2 | CLK>X_N | 7 x 7 | 2.5074 | 0.3 | - |
| slow | olk_se10_dff | CLK>Q/Q_N | 7 x 1 | 2.5074 | 0.001 | Q fall at 9.02 ns: settled 1.08 V |
| slow | olk_tspc_dff | CLK>Q | 7 x 6 | 2.5074 | 0.18 | Q rise at 6.51 ns: settled 0.87 V |
| fast | olk_c2mos_latch | CLK>Q | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_c2mos_latch | D>Q | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_dom_and2_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_dom_and2_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_dom_and3_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_dom_and3_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_dom_ao22_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_dom_ao22_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_dom_buf_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_dom_buf_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_dom_or2_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_dom_or2_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_dom_or4_k | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_dom_or4_nk | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_domfl_and2 | A>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_domfl_and2 | B>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_dr_mux2 | CLK>X | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_dr_mux2 | CLK>X_N | 7 x 7 | 2.5074 | 0.3 | - |
| fast | olk_se10_dff | CLK>Q/Q_N | 7 x 4 | 2.5074 | 0.0648 | Q fall at 9.02 ns: settled 1.32 V |
| fast | olk_tspc_dff | CLK>Q | 7 x 7 | 2.5074 | 0.3 | - |

- Restricted (olk_se10_dff CLK>Q/Q_N works at every kit slew and load, typ): offers 7 x 2 (slew <= 2.5074 ns, load <= 0.0234 pF): **NOT met**.
- Restricted (olk_c2mos_latch CLK>Q works at every kit slew and load, slow): offers 7 x 6 (slew <= 2.5074 ns, load <= 0.18 pF): **NOT met**.
- Restricted (olk_c2mos_latch D>Q works at every kit slew and load, slow): offers 7 x 6 (slew <= 2.5074 ns, load <= 0.18 pF): **NOT met**.
- Restricted (olk_se10_dff CLK>Q/Q_N works at every kit slew and load, slow): offers 7 x 1 (slew <= 2.5074 ns, load <= 0.001 pF): **NOT met**.
- Restricted (olk_tspc_dff CLK>Q works at every kit slew and load, slow): offers 7 x 6 (slew <= 2.5074 ns, load <= 0.18 pF): **NOT met**.
- Restricted (olk_se10_dff CLK>Q/Q_N works at every kit slew and load, fast): offers 7 x 4 (slew <= 2.5074 ns, load <= 0.0648 pF): **NOT met**.
