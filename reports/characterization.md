# Characterization of the reference cells

Regenerate: `make liberty` (cached by extracted netlist + deck); the wall time below comes from `python -m olkeep.views liberty -j 8 --force` (cache ignored; `make bench-char`): 8 ngspice sessions at a time on a shared 8-core machine. One session per cell and corner; each table point is its own transient run in it (olkeep/views/runs.py); setup/hold take 3 more sessions per cell (n-section rounds, each copy its own run: olkeep/views/constraints.py).

| corner | kit name | cells | tables simulated (rest cached) | ngspice s of the tables | ngspice s of setup/hold | wall s of this run |
|---|---|---|---|---|---|---|
| typ | typ_1p20V_25C | 17 | 17 | 190 | 234 | 64 |
| slow | slow_1p08V_125C | 17 | 17 | 196 | 206 | 62 |
| fast | fast_1p32V_m40C | 17 | 17 | 189 | 216 | 61 |

Before (commit 4fa6681, every table point an instance of one circuit per session, flip-flop setup/hold on one bench deck per round): typ alone 1087 s wall with `python -m olkeep.views liberty --corner typ -j 7`; the three corners' ngspice sessions took 6334 s (tables) + 4576 s (domino constraint rounds) + the flip-flop searches, at least 61 min with 3 sessions at a time.

Where the time went before (olk_dom_and2_k, typ, its 52 instances in one circuit, ngspice `rusage all`): 5919 Newton iterations at 2084 time points, 20 s of the 28 s evaluating the devices of every instance at every point; each instance alone takes about 1600 iterations at 600-700 points, and loading a circuit about 0.17 s: hence one run per point, the circuit loaded once and altered (olkeep/views/runs.py).

How far the run-per-point numerics (reltol 1e-4, trtol 0.05, 50 ps step cap) move the typ tables from the one-circuit sessions before, and how far each is from a 2 ps / reltol 1e-5 run: reports/char-accuracy.md (`python -m olkeep.views.libdiff --report`).

Per cell (ngspice seconds of its sessions):

| cell | typ tables s | typ setup/hold s | slow tables s | slow setup/hold s | fast tables s | fast setup/hold s |
|---|---|---|---|---|---|---|
| olk_c2mos_latch | 26 | 16 | 27 | 14 | 26 | 14 |
| olk_dom_and2_k | 8 | 18 | 8 | 20 | 8 | 18 |
| olk_dom_and2_nk | 5 | 10 | 4 | 10 | 5 | 10 |
| olk_dom_and3_k | 7 | 24 | 7 | 21 | 6 | 21 |
| olk_dom_and3_nk | 6 | 18 | 5 | 17 | 6 | 17 |
| olk_dom_ao22_k | 8 | 17 | 8 | 18 | 8 | 17 |
| olk_dom_ao22_nk | 7 | 14 | 6 | 12 | 6 | 12 |
| olk_dom_buf_k | 8 | 8 | 8 | 8 | 7 | 7 |
| olk_dom_buf_nk | 6 | 6 | 5 | 6 | 5 | 6 |
| olk_dom_or2_k | 6 | 7 | 6 | 6 | 6 | 7 |
| olk_dom_or2_nk | 5 | 5 | 4 | 5 | 5 | 5 |
| olk_dom_or4_k | 7 | 8 | 8 | 9 | 8 | 8 |
| olk_dom_or4_nk | 6 | 7 | 6 | 6 | 6 | 6 |
| olk_domfl_and2 | 15 | 8 | 18 | 9 | 16 | 8 |
| olk_dr_mux2 | 29 | 33 | 31 | 29 | 29 | 29 |
| olk_se10_dff | 20 | 19 | 21 | 0 | 20 | 16 |
| olk_tspc_dff | 21 | 16 | 22 | 16 | 21 | 15 |

Wall time (characterization of all cells, three corners, under 10 min): 3.1 min with 8 sessions at a time: met.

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
| slow | olk_tspc_dff | CLK>Q | 7 x 6 | 2.5074 | 0.18 | Q rise at 6.51 ns: settled 0.86 V |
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

## Not characterized

- Not characterized (olk_se10_dff D setup/hold found, slow): char_olk_se10_dff_slow ['setup', 1]: never passes over [-400, -171, 57, 286, 514, 743, 971, 1200] ps: **NOT met**.
