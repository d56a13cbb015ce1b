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
| width olk_dr_mux2 | reference width equals the placer's proven optimum | 16 sites | 18 sites | `make lab3` | the optimum placement does not route (issue 12) |
| width olk_se10_dff | reference width equals the placer's proven optimum | 9 sites | 10 sites | `make lab5` | the optimum placement does not route (issue 12) |
| report lab1.md: extracted olk_dom_and2_k evaluate <= 0.6 x extracted sg13g2_and2_1, tt 27 C | domino AND2 (keeper) evaluate delay vs kit static AND2 | <= 0.6 | 1.04 | `make lab1-report` | single-finger 0.9 um stacks, 96.6 ps clock slew (issue 14) |
| report lab1.md: extracted olk_dom_and2_nk evaluate <= 0.6 x extracted sg13g2_and2_1, tt 27 C | domino AND2 (no keeper) evaluate delay vs kit static AND2 | <= 0.6 | 0.90 | `make lab1-report` | as above (issue 14) |
| report liberty-vs-kit.md: characterizer vs kit typ Liberty on kit cells, cell_rise: median <= 5 %, worst <= 10 % | our characterizer on kit cells vs the kit's typ Liberty, cell_rise | median <= 5 %, worst <= 10 % | median 3.3 %, worst 13.1 % | `make liberty-check` | every point over 10 % is at the 0.001 pF load: klayout-pex vs the kit's QRC output capacitance (issue 13) |
| report liberty-vs-kit.md: characterizer vs kit typ Liberty on kit cells, cell_fall: median <= 5 %, worst <= 10 % | as above, cell_fall | median <= 5 %, worst <= 10 % | median 3.4 %, worst 13.3 % | `make liberty-check` | as above |
| report liberty-vs-kit.md: characterizer vs kit typ Liberty on kit cells, rise_transition: median <= 5 %, worst <= 10 % | as above, rise_transition | median <= 5 %, worst <= 10 % | median 0.6 %, worst 15.0 % | `make liberty-check` | as above |
| report liberty-vs-kit.md: characterizer vs kit typ Liberty on kit cells, fall_transition: median <= 5 %, worst <= 10 % | as above, fall_transition | median <= 5 %, worst <= 10 % | median 1.1 %, worst 16.0 % | `make liberty-check` | as above |
| report characterization.md: characterization of all cells, three corners, under 10 min | characterization of every built cell at the kit's three corners | < 10 min on 8 cores | ngspice sessions 6334 s (tables) + 4576 s (constraints): >= 61 min with 3 sessions on the shared machine; typ alone 35 min wall (3 sessions) | `make bench-char` | 49 instances of an RC netlist with PSP models per session; domino setup/hold searches (3 rounds) cost as much again |
| report characterization.md: olk_c2mos_latch CLK>Q works at every kit slew and load, slow | Liberty offers every kit slew and load (olk_c2mos_latch CLK>Q works at every kit slew and load, slow) | 7 x 7 (0.3 pF) | 7 x 6 (slew <= 2.5074 ns, load <= 0.18 pF) | `make liberty` | the output does not settle / capture at the larger loads within the characterized clock phase; the Liberty offers only the passing rectangle (max_capacitance) |
| report characterization.md: olk_c2mos_latch D>Q works at every kit slew and load, slow | Liberty offers every kit slew and load (olk_c2mos_latch D>Q works at every kit slew and load, slow) | 7 x 7 (0.3 pF) | 7 x 6 (slew <= 2.5074 ns, load <= 0.18 pF) | `make liberty` | the output does not settle / capture at the larger loads within the characterized clock phase; the Liberty offers only the passing rectangle (max_capacitance) |
| report characterization.md: olk_se10_dff CLK>Q/Q_N works at every kit slew and load, fast | Liberty offers every kit slew and load (olk_se10_dff CLK>Q/Q_N works at every kit slew and load, fast) | 7 x 7 (0.3 pF) | 7 x 4 (slew <= 2.5074 ns, load <= 0.0648 pF) | `make liberty` | the output does not settle / capture at the larger loads within the characterized clock phase; the Liberty offers only the passing rectangle (max_capacitance) |
| report characterization.md: olk_se10_dff CLK>Q/Q_N works at every kit slew and load, slow | Liberty offers every kit slew and load (olk_se10_dff CLK>Q/Q_N works at every kit slew and load, slow) | 7 x 7 (0.3 pF) | 7 x 1 (slew <= 2.5074 ns, load <= 0.001 pF) | `make liberty` | the output does not settle / capture at the larger loads within the characterized clock phase; the Liberty offers only the passing rectangle (max_capacitance) |
| report characterization.md: olk_se10_dff CLK>Q/Q_N works at every kit slew and load, typ | Liberty offers every kit slew and load (olk_se10_dff CLK>Q/Q_N works at every kit slew and load, typ) | 7 x 7 (0.3 pF) | 7 x 2 (slew <= 2.5074 ns, load <= 0.0234 pF) | `make liberty` | the output does not settle / capture at the larger loads within the characterized clock phase; the Liberty offers only the passing rectangle (max_capacitance) |
| report characterization.md: olk_se10_dff D setup/hold found, slow | setup/hold found (olk_se10_dff D setup/hold found, slow) | a pass/fail boundary | the flop bench never passes up to 1.2 ns setup | `make liberty` | olk_se10_dff does not capture at the slow corner with the flop bench's load; no setup/hold in olkeep_slow.lib |
| report characterization.md: olk_tspc_dff CLK>Q works at every kit slew and load, slow | Liberty offers every kit slew and load (olk_tspc_dff CLK>Q works at every kit slew and load, slow) | 7 x 7 (0.3 pF) | 7 x 6 (slew <= 2.5074 ns, load <= 0.18 pF) | `make liberty` | the output does not settle / capture at the larger loads within the characterized clock phase; the Liberty offers only the passing rectangle (max_capacitance) |
| report verilog-vs-ngspice.md: olk_se10_dff Verilog == ngspice, slow | Verilog model equals ngspice on the extracted netlist (olk_se10_dff Verilog == ngspice, slow) | every sample equal, edges inside the Liberty window | 4 problem(s) | `.venv/bin/python -m olkeep.views.vcheck --report` | olk_se10_dff: clock-to-Q depends on the data history by > 10 % (typ) and does not capture at slow; see reports/verilog-vs-ngspice.md |
| report verilog-vs-ngspice.md: olk_se10_dff Verilog == ngspice, typ | Verilog model equals ngspice on the extracted netlist (olk_se10_dff Verilog == ngspice, typ) | every sample equal, edges inside the Liberty window | 1 problem(s) | `.venv/bin/python -m olkeep.views.vcheck --report` | olk_se10_dff: clock-to-Q depends on the data history by > 10 % (typ) and does not capture at slow; see reports/verilog-vs-ngspice.md |
