# Characterization of the reference cells

Regenerate: `make liberty` (cached by extracted netlist + deck); the wall time below comes from the run that wrote this file: 5 ngspice sessions at a time on a shared 8-core machine. One session per cell and corner; each table point is its own transient run in it (olkeep/views/runs.py); setup/hold take 3 more sessions per cell (n-section rounds, each copy its own run: olkeep/views/constraints.py).

| corner | kit name | cells | tables simulated (rest cached) | ngspice s of the tables | ngspice s of setup/hold | wall s of this run |
|---|---|---|---|---|---|---|
| fast | fast_1p32V_m40C | 17 | 1 | 266 | 315 | 42 |

Before (commit 4fa6681, every table point an instance of one circuit per session, flip-flop setup/hold on one bench deck per round): typ alone 1087 s wall with `python -m olkeep.views liberty --corner typ -j 7`; the three corners' ngspice sessions took 6334 s (tables) + 4576 s (domino constraint rounds) + the flip-flop searches, at least 61 min with 3 sessions at a time.

Where the time went before (olk_dom_and2_k, typ, its 52 instances in one circuit, ngspice `rusage all`): 5919 Newton iterations at 2084 time points, 20 s of the 28 s evaluating the devices of every instance at every point; each instance alone takes about 1600 iterations at 600-700 points, and loading a circuit about 0.17 s: hence one run per point, the circuit loaded once and altered (olkeep/views/runs.py).

How far the run-per-point numerics (reltol 1e-4, trtol 0.05, 50 ps step cap) move the typ tables from the one-circuit sessions before, and how far each is from a 2 ps / reltol 1e-5 run: reports/char-accuracy.md (`python -m olkeep.views.libdiff --report`).

Per cell (ngspice seconds of its sessions):

| cell | fast tables s | fast setup/hold s |
|---|---|---|
| olk_c2mos_latch | 33 | 22 |
| olk_dom_and2_k | 12 | 21 |
| olk_dom_and2_nk | 6 | 13 |
| olk_dom_and3_k | 12 | 28 |
| olk_dom_and3_nk | 9 | 26 |
| olk_dom_ao22_k | 13 | 22 |
| olk_dom_ao22_nk | 8 | 22 |
| olk_dom_buf_k | 10 | 14 |
| olk_dom_buf_nk | 8 | 7 |
| olk_dom_or2_k | 10 | 12 |
| olk_dom_or2_nk | 7 | 8 |
| olk_dom_or4_k | 13 | 11 |
| olk_dom_or4_nk | 9 | 10 |
| olk_domfl_and2 | 20 | 10 |
| olk_dr_mux2 | 44 | 50 |
| olk_se10_dff | 30 | 24 |
| olk_tspc_dff | 24 | 16 |

This run reused cached results, so its wall time is not the characterization time: `make bench-char` measures that (cache ignored). The ngspice columns sum the sessions' own times as they were measured when simulated.

## What each Liberty offers

A table point fails when the output does not reach 10 % / 90 % of VDD (or a flip-flop does not capture). Each arc offers the largest rectangle of the kit's slews x loads that passed; the input's max_transition and the output's max_capacitance say where it stops.

| corner | cell | arc | slews x loads | max slew ns | max load pF | first failure |
|---|---|---|---|---|---|---|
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

- Restricted (olk_se10_dff CLK>Q/Q_N works at every kit slew and load, fast): offers 7 x 4 (slew <= 2.5074 ns, load <= 0.0648 pF): **NOT met**.
