# Characterization of the reference cells

Regenerate: `make liberty` (cached by extracted netlist + deck); the wall time below comes from the run that wrote this file: 3 ngspice sessions at a time on a shared 8-core machine. One session per cell and corner holds every table point as its own instance; constraints take 3 more small sessions per searched pin (olkeep/views/constraints.py).

| corner | kit name | cells | tables simulated (rest cached) | ngspice s of the tables | wall s of this run |
|---|---|---|---|---|---|
| typ | typ_1p20V_25C | 17 | 1 | 2252 | 150 |
| slow | slow_1p08V_125C | 17 | 0 | 1950 | 1 |
| fast | fast_1p32V_m40C | 17 | 0 | 2132 | 1 |

Session time (characterization of all cells, three corners, under 10 min): the ngspice sessions took 6334 s (tables) + 4576 s (constraint rounds that recorded it), so at least 61 min with 3 sessions: **NOT met**.

This run reused cached results, so its wall time is not the characterization time: `make bench-char` measures that (cache ignored). The ngspice column sums the table sessions' own times as they were measured when simulated.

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
| slow | olk_c2mos_latch | CLK>Q | 7 x 6 | 2.5074 | 0.18 | Q rise at 6.51 ns: settled 0.81 V |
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
| slow | olk_se10_dff | CLK>Q/Q_N | 7 x 1 | 2.5074 | 0.001 | Q rise at 6.51 ns: settled 0.28 V |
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

## Not characterized

- Not characterized (olk_se10_dff D setup/hold found, slow): char_olk_se10_dff_slow ['setup', 1]: pass/fail not monotonic over [-400, -171, 57, 286, 514, 743, 971, 1200] ps: [False, False, False, False, False, False, np.F: **NOT met**.
