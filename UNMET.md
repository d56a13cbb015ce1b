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
| build olk_dr_xor2 | lab 3 dual-rail XOR2 reference builds (routed, DRC/LVS clean) | builds | RouteError: v2: olk_dr_xor2: no placement model routes (every model refused; 42 of 42 units): [('ST', 13, 'poly'), ('ST' | `make lab3` | neither generator routes it within the cell's work budget (olkeep/gen.py CELL_UNITS): v2 Metal1-only, then v1 with Metal2 at 0-2 extra columns (issue 12) |
| build olk_tgms_dff | lab 5 16T TG master-slave FF builds | builds | RouteError: v2: olk_tgms_dff: no placement model routes (work budget spent; 42 of 42 units): [('ST', 10, "olk_tgms_dff:  | `make lab5` | neither generator routes it within the cell's work budget (olkeep/gen.py CELL_UNITS): v2 Metal1-only, then v1 with Metal2 at 0-2 extra columns (issue 12) |
| build olk_lp16_dff | lab 5 16T low-power FF builds | builds | RouteError: v2: olk_lp16_dff: no placement model routes (work budget spent; 42.02 of 42 units): [('T', None, 'minimum wi | `make lab5` | neither generator routes it within the cell's work budget (olkeep/gen.py CELL_UNITS): v2 Metal1-only, then v1 with Metal2 at 0-2 extra columns (issue 12) |
| build olk_ppi18_dff | lab 5 18T push-pull-isolation FF builds | builds | RouteError: v2: olk_ppi18_dff: no placement model routes (every model refused; 40 of 42 units): [('ST', None, 'minimum w | `make lab5` | neither generator routes it within the cell's work budget (olkeep/gen.py CELL_UNITS): v2 Metal1-only, then v1 with Metal2 at 0-2 extra columns (issue 12) |
| build olk_crsa_dff | lab 6 21T charge-recycling SAFF builds | builds | RouteError: v2: olk_crsa_dff: no placement model routes (every model refused; 40 of 42 units): [('ST', None, 'minimum wi | `make lab6` | neither generator routes it within the cell's work budget (olkeep/gen.py CELL_UNITS): v2 Metal1-only, then v1 with Metal2 at 0-2 extra columns (issue 12) |
| sites lab1 | lab 1's twelve reference cells, total width (issue 12) | <= 84 sites | 104 sites | `make lab1` | Metal1-only routing finds no routing for the split-gate (ST) placements (76 sites in all) with today's sizing (0.90 um N stacks, 1.06 um P fingers leave no channel room for split-column pads); or2_k/nk and or4_k fall back to model C; the issue 14 sizing adds 9 (buf_k +3, buf_nk +2, and2_k +4, each buying a ratio met: labs/lab1/README.md) |
| sites olk_dr_mux2 | lab 3 dual-rail MUX2 width (issue 12) | <= 16 sites | 18 sites | `make lab3` | built by the v1 fallback (Metal2, widened); v2 finds no placement that passes its poly test at ST/S 13 and no model-C placement within its budget |
| width olk_dr_mux2 | reference width equals the placer's proven optimum | 16 sites | 18 sites (optimum 16) | `make lab3` | the optimum placement does not route (issue 12) |
| report lab1.md: extracted olk_dom_and2_k data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C | domino olk_dom_and2_k data->X vs kit sg13g2_and2_1 worst arc, equal data-input capacitance, extracted tt 27 C | <= 0.6 | 0.827 (127.8 / 154.6 ps) | `make lab1-report` | 2 data NMOS + foot in series with the data pin at most the kit's capacitance: logical effort puts AND2 at 0.65 before parasitic delay; the sheet taken (foot 3 and output PMOS 3 fingers, 11 sites, for CLK->X) is the fastest v2 builds (labs/lab1/README.md) (issue 14) |
| report lab1.md: extracted olk_dom_and2_nk data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C | domino olk_dom_and2_nk data->X vs kit sg13g2_and2_1 worst arc, equal data-input capacitance, extracted tt 27 C | <= 0.6 | 0.864 (133.6 / 154.6 ps) | `make lab1-report` | as olk_dom_and2_k; the hand sheet stays (a 0.45 um precharge or output NMOS fails the stated hold period at ss 125 C); step 3's variant (foot 2.7, PX 3.18 um, 9 sites) reaches 0.72 only (labs/lab1/README.md) (issue 14) |
| report lab1.md: extracted olk_dom_and3_k data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C | domino olk_dom_and3_k data->X vs kit sg13g2_and2_1 worst arc, equal data-input capacitance, extracted tt 27 C | <= 0.6 | 1.168 (180.5 / 154.6 ps) | `make lab1-report` | 3 data NMOS + foot in series with the data pin at most the kit's capacitance: logical effort puts AND3 at 0.78 before parasitic delay; step 3's variant (13 sites) reaches 1.05 / 1.10; v2 refuses 2-finger data stacks (labs/lab1/README.md) (issue 14) |
| report lab1.md: extracted olk_dom_and3_k CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C | domino olk_dom_and3_k CLK->X vs kit sg13g2_and2_1 worst arc, equal data-input capacitance, extracted tt 27 C | <= 0.9 | 1.207 (186.6 / 154.6 ps) | `make lab1-report` | 3 data NMOS + foot in series with the data pin at most the kit's capacitance: logical effort puts AND3 at 0.78 before parasitic delay; step 3's variant (13 sites) reaches 1.05 / 1.10; v2 refuses 2-finger data stacks (labs/lab1/README.md) (issue 14) |
| report lab1.md: extracted olk_dom_and3_nk data->X <= 0.6 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C | domino olk_dom_and3_nk data->X vs kit sg13g2_and2_1 worst arc, equal data-input capacitance, extracted tt 27 C | <= 0.6 | 1.015 (156.9 / 154.6 ps) | `make lab1-report` | as olk_dom_and3_k; step 3's variant (10 sites) reaches 0.89 / 0.93; the hand sheet stays (a 0.45 um precharge or output NMOS fails the stated hold period at ss 125 C) (labs/lab1/README.md) (issue 14) |
| report lab1.md: extracted olk_dom_and3_nk CLK->X <= 0.9 x extracted sg13g2_and2_1 worst arc at equal data-input capacitance, tt 27 C | domino olk_dom_and3_nk CLK->X vs kit sg13g2_and2_1 worst arc, equal data-input capacitance, extracted tt 27 C | <= 0.9 | 1.042 (161.1 / 154.6 ps) | `make lab1-report` | as olk_dom_and3_k; step 3's variant (10 sites) reaches 0.89 / 0.93; the hand sheet stays (a 0.45 um precharge or output NMOS fails the stated hold period at ss 125 C) (labs/lab1/README.md) (issue 14) |
| access olk_dom_buf_nk | lab1 olk_dom_buf_nk: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 1 of 3 signal pins without an on-track point (CLK) | `python -m olkeep.access --report` | the router's access pads (olkeep/pins.py) find no track crossing by this pin that keeps M1.b to the other nets' Metal1 in the routings the cell's work budget reaches at its proven width (issue 12) |
| access olk_dom_and2_nk | lab1 olk_dom_and2_nk: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 1 of 4 signal pins without an on-track point (CLK) | `python -m olkeep.access --report` | the router's access pads (olkeep/pins.py) find no track crossing by this pin that keeps M1.b to the other nets' Metal1 in the routings the cell's work budget reaches at its proven width (issue 12) |
| access olk_dom_or2_nk | lab1 olk_dom_or2_nk: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 1 of 4 signal pins without an on-track point (B) | `python -m olkeep.access --report` | the router's access pads (olkeep/pins.py) find no track crossing by this pin that keeps M1.b to the other nets' Metal1 in the routings the cell's work budget reaches at its proven width (issue 12) |
| access olk_dom_or4_k | lab1 olk_dom_or4_k: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 1 of 6 signal pins without an on-track point (CLK) | `python -m olkeep.access --report` | the router's access pads (olkeep/pins.py) find no track crossing by this pin that keeps M1.b to the other nets' Metal1 in the routings the cell's work budget reaches at its proven width (issue 12) |
| access olk_dr_mux2 | lab3 olk_dr_mux2: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 9 of 9 signal pins without an on-track point (A0, A0_N, A1, A1_N, CLK, S, S_N, X, X_N) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_dr_mux2 | lab3 olk_dr_mux2: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 17/19 tracks (89 %) | `python -m olkeep.access --report` | in-cell Metal2 routing (issue 12) |
| access olk_c2mos_latch | lab4 olk_c2mos_latch: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 1 of 3 signal pins without an on-track point (D) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_c2mos_latch | lab4 olk_c2mos_latch: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 4/8 tracks (50 %) | `python -m olkeep.access --report` | generator v2's Metal2 stage (olkeep/route_m2.py): its wires sit mostly off the tracks (a via pad needs the Metal1 rows beside it free), each blocking about two (issue 12) |
| access olk_tspc_dff | lab4 olk_tspc_dff: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 3 of 3 signal pins without an on-track point (CLK, D, Q) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_tspc_dff | lab4 olk_tspc_dff: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 8/9 tracks (89 %) | `python -m olkeep.access --report` | generator v2's Metal2 stage (olkeep/route_m2.py): its wires sit mostly off the tracks (a via pad needs the Metal1 rows beside it free), each blocking about two (issue 12) |
| access olk_se10_dff | lab5 olk_se10_dff: every signal pin has an on-track Via1 access point (kit tech LEF tracks, DEFAULT Via1) | 0 pins without | 5 of 5 signal pins without an on-track point (CLK, CLK_N, D, Q, Q_N) | `python -m olkeep.access --report` | pin shapes off the LEF tracks, too narrow for a via pad, or beside other-net Metal1/Metal2 (issue 12) |
| blockage olk_se10_dff | lab5 olk_se10_dff: Metal2 tracks over the cell blocked by its own Metal2 | <= 20 % | 8/10 tracks (80 %) | `python -m olkeep.access --report` | generator v2's Metal2 stage (olkeep/route_m2.py): its wires sit mostly off the tracks (a via pad needs the Metal1 rows beside it free), each blocking about two (issue 12) |
| report block.md: 22 of 22 lab cells placed and routed by ORFS, merged GDS DRC and LVS clean | the comparator block with every lab cell, routed, merged GDS DRC and LVS clean | 22 of 22 lab cells | 0 of 22 (17 build; LEF on main, Liberty not yet) | `.venv/bin/python -m olkeep.block --variant olkeep` | 5 cells do not route (issue 12); views pending (issue 13) |
| report liberty-vs-kit.md: characterizer vs kit typ Liberty on kit cells, cell_rise: median <= 5 %, worst <= 10 % | our characterizer on kit cells vs the kit's typ Liberty, cell_rise | median <= 5 %, worst <= 10 % | median 3.4 %, worst 13.1 % | `make liberty-check` | every point over 10 % is at the 0.001 pF load, where the cell's own capacitance dominates: over the devices alone klayout-pex adds 0.27-1.64 fF to it, the kit's tables imply 0.04-0.22 fF (measured: reports/liberty-vs-kit.md, olkeep/views/selfcap.py) (issue 13) |
| report liberty-vs-kit.md: characterizer vs kit typ Liberty on kit cells, cell_fall: median <= 5 %, worst <= 10 % | as above, cell_fall | median <= 5 %, worst <= 10 % | median 3.4 %, worst 13.3 % | `make liberty-check` | as above |
| report liberty-vs-kit.md: characterizer vs kit typ Liberty on kit cells, rise_transition: median <= 5 %, worst <= 10 % | as above, rise_transition | median <= 5 %, worst <= 10 % | median 0.6 %, worst 14.6 % | `make liberty-check` | as above |
| report liberty-vs-kit.md: characterizer vs kit typ Liberty on kit cells, fall_transition: median <= 5 %, worst <= 10 % | as above, fall_transition | median <= 5 %, worst <= 10 % | median 1.1 %, worst 13.7 % | `make liberty-check` | as above |
| report characterization.md: olk_c2mos_latch CLK>Q works at every kit slew and load, slow | Liberty offers every kit slew and load (olk_c2mos_latch CLK>Q works at every kit slew and load, slow) | 7 x 7 (0.3 pF) | 7 x 6 (slew <= 2.5074 ns, load <= 0.18 pF) | `make liberty` | the output does not settle / capture at the larger loads within the characterized clock phase; the Liberty offers only the passing rectangle (max_capacitance) |
| report characterization.md: olk_c2mos_latch D>Q works at every kit slew and load, slow | Liberty offers every kit slew and load (olk_c2mos_latch D>Q works at every kit slew and load, slow) | 7 x 7 (0.3 pF) | 7 x 6 (slew <= 2.5074 ns, load <= 0.18 pF) | `make liberty` | the output does not settle / capture at the larger loads within the characterized clock phase; the Liberty offers only the passing rectangle (max_capacitance) |
| report characterization.md: olk_se10_dff CLK>Q/Q_N works at every kit slew and load, fast | Liberty offers every kit slew and load (olk_se10_dff CLK>Q/Q_N works at every kit slew and load, fast) | 7 x 7 (0.3 pF) | 7 x 4 (slew <= 2.5074 ns, load <= 0.0648 pF) | `make liberty` | the output does not settle / capture at the larger loads within the characterized clock phase; the Liberty offers only the passing rectangle (max_capacitance) |
| report characterization.md: olk_se10_dff CLK>Q/Q_N works at every kit slew and load, slow | Liberty offers every kit slew and load (olk_se10_dff CLK>Q/Q_N works at every kit slew and load, slow) | 7 x 7 (0.3 pF) | 7 x 1 (slew <= 2.5074 ns, load <= 0.001 pF) | `make liberty` | the output does not settle / capture at the larger loads within the characterized clock phase; the Liberty offers only the passing rectangle (max_capacitance) |
| report characterization.md: olk_se10_dff CLK>Q/Q_N works at every kit slew and load, typ | Liberty offers every kit slew and load (olk_se10_dff CLK>Q/Q_N works at every kit slew and load, typ) | 7 x 7 (0.3 pF) | 7 x 2 (slew <= 2.5074 ns, load <= 0.0234 pF) | `make liberty` | the output does not settle / capture at the larger loads within the characterized clock phase; the Liberty offers only the passing rectangle (max_capacitance) |
| report characterization.md: olk_se10_dff D setup/hold found, slow | setup/hold found (olk_se10_dff D setup/hold found, slow) | a pass/fail boundary | the flop never captures D rising up to 1.2 ns setup (v2's 9-site layout) | `make liberty` | olk_se10_dff does not capture at the slow corner with the characterization load; no setup/hold in olkeep_slow.lib (the cell's clock-to-Q also depends on the data history: reports/verilog-vs-ngspice.md) |
| report characterization.md: olk_tspc_dff CLK>Q works at every kit slew and load, slow | Liberty offers every kit slew and load (olk_tspc_dff CLK>Q works at every kit slew and load, slow) | 7 x 7 (0.3 pF) | 7 x 6 (slew <= 2.5074 ns, load <= 0.18 pF) | `make liberty` | the output does not settle / capture at the larger loads within the characterized clock phase; the Liberty offers only the passing rectangle (max_capacitance) |
| report verilog-vs-ngspice.md: olk_se10_dff Verilog == ngspice, slow | Verilog model equals ngspice on the extracted netlist (olk_se10_dff Verilog == ngspice, slow) | every sample equal, edges inside the Liberty window | 2 problem(s) | `.venv/bin/python -m olkeep.views.vcheck --report` | olk_se10_dff at slow on generator v2's layout: samples 9 and 13 differ (Verilog Q/Q_N 0/0, ngspice 0/1); see reports/verilog-vs-ngspice.md |
| report ci.md: fresh clone, `.ci/run`, under 30 min | CI on 2 cores from a fresh clone (issue 9) | < 30 min | 2993 s and 2942 s (two passing runs at 876ee14, each on 2 cores while the other ran) | `taskset -c 0,1 bash .ci/run` in a fresh clone | user CPU 96-98 min: builds of every cell (pin access routing, five refused cells spend their whole budget), extraction, grading fixtures (reports/ci.md) (issue 9) |
