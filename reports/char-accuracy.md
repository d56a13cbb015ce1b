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
| capacitance | 61 | 0 | 2.3e-06 | 0.09 % | olk_dom_ao22_nk A2 |
| cell_fall | 910 | 0 | 0.53 ps | 0.16 % | olk_c2mos_latch ('Q', 'CLK', 'rising_edge', None) |
| cell_rise | 959 | 0 | 1.7 ps | 0.24 % | olk_tspc_dff ('Q', 'CLK', 'rising_edge', None) |
| fall_capacitance | 61 | 0 | 3.6e-06 | 0.14 % | olk_dom_ao22_nk B1 |
| fall_constraint | 52 | 2 | 2.95 ps | 5.17 % | olk_c2mos_latch ('D', 'CLK', 'hold_falling', None) |
| fall_power | 910 | 12 | 0.00152 | 7.40 % | olk_c2mos_latch ('Q', 'CLK', None) |
| fall_transition | 910 | 6 | 3.1 ps | 7.66 % | olk_se10_dff ('Q_N', 'CLK', 'rising_edge', None) |
| leakage_power | 38 | 37 | 2.32e+05 | 98.11 % | olk_dom_and3_nk !CLK&A&B&C |
| rise_capacitance | 61 | 0 | 2.1e-06 | 0.08 % | olk_dom_and3_k C |
| rise_constraint | 52 | 3 | 6.4 ps | 5.17 % | olk_c2mos_latch ('D', 'CLK', 'hold_falling', None) |
| rise_power | 959 | 30 | 0.00186 | 91.30 % | olk_tspc_dff ('Q', 'CLK', None) |
| rise_transition | 959 | 9 | 3 ps | 2.89 % | olk_se10_dff ('Q_N', 'CLK', 'rising_edge', None) |
