# How far the characterizer's numerics move the typ Liberty

Regenerate: `.venv/bin/python -m olkeep.views liberty --corner typ --reference -j 2` (every cell at
reltol 1e-5, trtol 0.05 and a 2 ps step cap, into build/views/reference/), then
`.venv/bin/python -m olkeep.views.libdiff --report` (this file; olkeep/views/libdiff.py).

Compared: BEFORE = lib/olkeep_typ.lib of commit 4fa6681 (every table point an instance of one
circuit per session, reltol 1e-4, trtol 1, 50 ps step cap; setup/hold on one deck per round);
NOW = lib/olkeep_typ.lib (each point its own run: reltol 1e-4, trtol 0.05, 50 ps; olkeep/views/runs.py);
REFERENCE = the same runs at reltol 1e-5, 2 ps. Same layouts, same extracted netlists, same
stimulus and thresholds. A value is moved when it differs by more than 0.5 % and more than 1 ps
(time tables), by more than 0.5 % for the rest; internal power near zero (a large load's C V^2
subtracted from the supply energy) moves by large fractions of small numbers, so its absolute
difference (pJ) is the one to read. Leakage changed by method, not numerics: BEFORE averaged
the supply current over 0.3 ns windows at the end of the table instance, partly past the
session's stop and in the trapezoidal rule's current ringing after an edge (up to 30 times the
DC value); NOW holds a domino cell's states at DC and integrates a flip-flop's windows on the
simulator's own points.

## NOW vs BEFORE

| table kind | values | moved (> 0.5 % and > 1 ps) | max difference | max relative | where |
|---|---|---|---|---|---|
| capacitance | 61 | 0 | 2.6e-06 pF | 0.12 % | olk_dom_or2_nk B |
| cell_fall | 910 | 0 | 0.53 ps | 0.16 % | olk_c2mos_latch ('Q', 'CLK', 'rising_edge', None) |
| cell_rise | 959 | 0 | 1.7 ps | 0.24 % | olk_tspc_dff ('Q', 'CLK', 'rising_edge', None) |
| fall_capacitance | 61 | 0 | 3.4e-06 pF | 0.14 % | olk_dom_or2_nk B |
| fall_constraint | 52 | 2 | 2.95 ps | 5.17 % | olk_c2mos_latch ('D', 'CLK', 'hold_falling', None) |
| fall_power | 910 | 3 | 0.000144 pJ | 0.70 % | olk_tspc_dff ('Q', 'CLK', None) |
| fall_transition | 910 | 6 | 3.1 ps | 7.66 % | olk_se10_dff ('Q_N', 'CLK', 'rising_edge', None) |
| leakage_power | 38 | 37 | 2.32e+05 pW | 98.11 % | olk_dom_and3_nk !CLK&A&B&C |
| rise_capacitance | 61 | 0 | 2.5e-06 pF | 0.12 % | olk_dom_or4_k B |
| rise_constraint | 52 | 3 | 6.4 ps | 5.17 % | olk_c2mos_latch ('D', 'CLK', 'hold_falling', None) |
| rise_power | 959 | 29 | 0.000714 pJ | 8.74 % | olk_c2mos_latch ('Q', 'D', None) |
| rise_transition | 959 | 9 | 3 ps | 2.89 % | olk_se10_dff ('Q_N', 'CLK', 'rising_edge', None) |

## BEFORE vs REFERENCE

| table kind | values | moved (> 0.5 % and > 1 ps) | max difference | max relative | where |
|---|---|---|---|---|---|
| capacitance | 61 | 6 | 3.61e-05 pF | 2.77 % | olk_dr_mux2 A0 |
| cell_fall | 910 | 0 | 0.66 ps | 0.19 % | olk_c2mos_latch ('Q', 'CLK', 'rising_edge', None) |
| cell_rise | 959 | 0 | 2.8 ps | 0.39 % | olk_tspc_dff ('Q', 'CLK', 'rising_edge', None) |
| fall_capacitance | 61 | 2 | 4.7e-05 pF | 3.31 % | olk_dr_mux2 S |
| fall_constraint | 52 | 2 | 2.96 ps | 4.89 % | olk_c2mos_latch ('D', 'CLK', 'hold_falling', None) |
| fall_power | 910 | 4 | 0.0002 pJ | 0.79 % | olk_tspc_dff ('Q', 'CLK', None) |
| fall_transition | 910 | 9 | 3.22 ps | 8.65 % | olk_se10_dff ('Q_N', 'CLK', 'rising_edge', None) |
| leakage_power | 38 | 36 | 2.33e+05 pW | 5200.71 % | olk_dom_and3_nk !CLK&A&B&C |
| rise_capacitance | 61 | 4 | 7.16e-05 pF | 5.76 % | olk_dr_mux2 A0 |
| rise_constraint | 52 | 3 | 6.4 ps | 4.89 % | olk_c2mos_latch ('D', 'CLK', 'hold_falling', None) |
| rise_power | 959 | 23 | 0.000601 pJ | 16.10 % | olk_c2mos_latch ('Q', 'D', None) |
| rise_transition | 959 | 18 | 3.69 ps | 3.29 % | olk_se10_dff ('Q_N', 'CLK', 'rising_edge', None) |

## NOW vs REFERENCE

| table kind | values | moved (> 0.5 % and > 1 ps) | max difference | max relative | where |
|---|---|---|---|---|---|
| capacitance | 61 | 6 | 3.53e-05 pF | 2.72 % | olk_dr_mux2 A0 |
| cell_fall | 910 | 0 | 0.55 ps | 0.12 % | olk_se10_dff ('Q', 'CLK', 'rising_edge', None) |
| cell_rise | 959 | 0 | 1.1 ps | 0.63 % | olk_tspc_dff ('Q', 'CLK', 'rising_edge', None) |
| fall_capacitance | 61 | 2 | 4.85e-05 pF | 3.41 % | olk_dr_mux2 S |
| fall_constraint | 52 | 0 | 0.02 ps | 0.03 % | olk_c2mos_latch ('D', 'CLK', 'hold_falling', None) |
| fall_power | 910 | 0 | 7e-05 pJ | 0.35 % | olk_c2mos_latch ('Q', 'CLK', None) |
| fall_transition | 910 | 0 | 0.521 ps | 0.80 % | olk_c2mos_latch ('Q', 'CLK', 'rising_edge', None) |
| leakage_power | 38 | 7 | 1.21e+04 pW | 2.98 % | olk_tspc_dff CLK&D&Q |
| rise_capacitance | 61 | 4 | 7.16e-05 pF | 5.76 % | olk_dr_mux2 A0 |
| rise_constraint | 52 | 0 | 0.02 ps | 0.03 % | olk_c2mos_latch ('D', 'CLK', 'hold_falling', None) |
| rise_power | 959 | 19 | 0.000456 pJ | 5.95 % | olk_c2mos_latch ('Q', 'D', None) |
| rise_transition | 959 | 0 | 1.19 ps | 1.03 % | olk_c2mos_latch ('Q', 'D', 'combinational', None) |
