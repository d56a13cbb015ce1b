# The block: a domino 8-bit equality comparator through OpenROAD

```
make block                                            # build the labs (cached), then control and olkeep
make block BLOCK_VARIANTS=reach                       # or any of control olkeep reach
.venv/bin/python -m olkeep.block --variant control    # kit-only control design
.venv/bin/python -m olkeep.block --variant olkeep     # every lab cell that builds and has views
.venv/bin/python -m olkeep.block --variant reach      # LEF + GDS only, no Liberty: to global route
```

Everything goes to `build/block/<variant>/`: the netlist `olk_cmp8.v`, `config.mk` and
`constraint.sdc` for ORFS, `logs/<stage>.log` (one per stage: synth, floorplan, place, cts, grt,
route, finish), ORFS's own tree under `work/`, `check/` (CDL, kit DRC and LVS runs) and
`summary.json`. Each stage prints its wall time.

## Structure (olkeep/block/design.py, written by Python)

- **Input registers**, all rising-edge on `clk`: a[i] and b[i] of bits 0-1 by `olk_tgms_dff`,
  bits 2-3 by `olk_se10_dff` (its Q_N gives the complement rail), bits 4-5 by `olk_lp16_dff`,
  bit 6 by `olk_ppi18_dff`, bit 7 by `olk_tspc_dff`. `clk_n` (for the flip-flops that take it,
  and as the domino clock) comes from one kit `sg13g2_inv_1`; the complement rails of the
  single-rail flip-flops from kit `sg13g2_inv_1`s.
- **Per bit, dual-rail domino** (clock `clk_n`: precharge while clk is high, when the registers
  change; evaluate while clk is low): bits 0-3 `olk_dr_xor2` (X = a^b = ne, X_N = eq), bits 4-6
  `olk_dr_mux2` (S = b, A1 = a, A0 = !a: X = eq, X_N = ne), bit 7 a dual-rail XOR from lab 1:
  `olk_dom_ao22_k` (eq = a&b | !a&!b) and `olk_dom_ao22_nk` (ne = a&!b | !a&b).
- **AND tree of eq** (lab 1, lab 2): `olk_dom_and2_k`(eq0,eq1), `olk_dom_and3_k`(eq2..4),
  `olk_dom_and3_nk`(eq5..7), then the footless `olk_domfl_and2` on `clkd` (clk_n delayed by two kit
  `sg13g2_inv_1`, so it precharges after its footed inputs fell), then `olk_dom_and2_nk` -> eq_t.
- **OR tree of ne**: `olk_dom_or4_k`(ne0..3), `olk_dom_or4_nk`(ne4..7), `olk_dom_or2_k` -> ne_t.
- **Outputs**: drivers `olk_dom_buf_k`(eq_t), `olk_dom_buf_nk`(ne_t) into the differential
  `olk_crsa_dff` (D = eq, D_N = ne, SLEEP from a kit `sg13g2_tielo`; Q -> port `eq`, Q_N -> `ne`);
  dual-rail completion `olk_dom_or2_nk`(eq_t, ne_t) into `olk_c2mos_latch` on `clk_n` (transparent
  while the domino evaluates, holding while it precharges) -> port `done`.
- `clkd` is clk_n through two kit inverters (`clkd_0`, `clkd_1`), not two buffers: global
  placement's `remove_buffers` took two `sg13g2_buf_1` out (measured: not in `3_place.odb`), and
  `dont_touch` on them stopped CTS (`ODB-0370`: `repair_clock_inverters` reconnects the clock
  inverter's loads). CTS clones the inverters (`clkd_0_38`); `summary.json` says whether the
  pair survived to `6_final.v`.
- Every one of the 22 lab cells is instantiated (38 lab-cell instances, 16 kit glue cells).
  A lab cell that is not available (not built, or no LEF/Liberty view) is replaced by its kit
  equivalent (olkeep/block/kit_equiv.py), and the run names it with the reason; the control
  design replaces all of them (55 instances, static kit logic and `sg13g2_dfrbp(q)_1`; the
  differential crsa flip-flop by two `sg13g2_dfrbpq_1`, one for D and one for D_N: with a
  single flip-flop `ne_d` drove nothing and ORFS's floorplan removed `olk_dom_buf_nk` from
  the block, "Removed 1 unused instances"; a test now checks that no instance drives nothing,
  whatever is available).
- Hold margin of the output stage is the domino's precharge delay: the crsa flip-flop and the
  latch capture at the clk edge at which the domino starts to precharge.

Function (Icarus, olkeep/block/sim.py): 118 vectors (every single-bit difference on three
bases, equal pairs, random pairs), a pair applied at a falling clk edge must give eq/ne two
falling edges later and done = 1. Control design with the kit's Verilog models: 118 right,
0 wrong (`tests/test_block.py::test_control_function_in_icarus`; a copy with bit 3's rails
swapped is caught). The lab-cell design needs lib/olkeep.v (branch views), not on main yet.
Preview with the views helper's not yet committed lib/olkeep.v (copied at 18:36 into
build/preview/): the design with the 17 built lab cells (5 kit stand-ins) gives 118 right,
0 wrong, also with the models' path delays (`iverilog -gspecify`). That run found an instance
named `done` colliding with the port `done` (now `cmpl`; a test checks names).

## ORFS setup (olkeep/block/config.py, run.py)

Synthesis skipped (`SYNTH_NETLIST_FILES`, the netlist is structural); die 100 x 100 um, core
20..80 um (the platform PDN needs a core of about 60 um), `PLACE_DENSITY` 0.60, 10 ns clock,
`NUM_CORES` 3. Lab cells through `ADDITIONAL_LEFS`, `ADDITIONAL_GDS` and
`ADDITIONAL_{TYP,SLOW,FAST}_LIBS` (the ihp-sg13g2 platform ignores `ADDITIONAL_LIBS`), and in
`DONT_USE_CELLS` so the resizer never picks them. ORFS runs as ONE make invocation: a make
per stage re-ran every earlier stage (with `SYNTH_NETLIST_FILES` the SDC copy makes later
results out of date), which had cost 1100 s instead of 190 s; the output is split into stage
logs at ORFS's step boundaries.

DRC: the kit's `run_drc.py --no_density` (flat, `--mp 3`) on the merged `6_final.gds`.
LVS: the kit's `run_lvs.py --run_mode=deep` (flat extraction of a placed block does not match)
against the routed netlist written by OpenROAD `write_cdl -include_fillers` (the layout holds
the filler and decap cells: decaps are devices, fillers only rails, so they are in the
schematic, not dropped), on top of the kit's `sg13g2_stdcell.cdl` and the labs' hand-written
CDLs. Strict port mode: the top pins must match.

## Results

Control design (`.venv/bin/python -m olkeep.block --variant control`, 8-core machine with load
average about 22 from other jobs):

| stage | synth | floorplan | place | cts | grt | route | finish | LVS | DRC |
|---|---|---|---|---|---|---|---|---|---|
| wall s | 8.3 | 9.2 | 11.7 | 7.1 | 23.7 | 30.9 | 11.8 | 6.7 | 67.7 |

55 instances from the netlist (ORFS adds CTS and port buffers and tie copies), routed with
0 DRC errors in the detailed router, WNS 0 at 10 ns; merged GDS: kit DRC 0 violations, LVS
"Netlists match" (deep); Icarus 118 right, 0 wrong. 177.3 s wall in all (earlier runs on a
busier machine: 201.8 s and 242.5 s).

With lab cells, reach probe (`.venv/bin/python -m olkeep.block --variant reach`: the 17 cells
built in this tree, with a LEF written for them by `olkeep.views.lef` at the start of the run
into `build/block/reach/lib/`, and their GDS; no Liberty yet, so no timing and the
flip-flops' clocks are no CTS sinks; 55 instances, 23 of them lab cells).

On main after the generator v2 merge (0046933; labs 1-2 Metal1-only from v2, lab 3 mux2,
lab 4 and lab 5 se10 from v1): synth 7.2 s, floorplan 8.1 s, place 10.4 s, cts 5.9 s, then
global route stops at pin access (68.1 s) with `DRT-0073 No access point` on 20 of the 23
lab-cell instances; only `olk_dom_and2_k`, `olk_dom_buf_nk` and `olk_domfl_and2` are reached.
The router stops at the first pin it cannot reach in each instance, so this is a lower bound:

| cell | first unreachable pin (instances) | access measure (olkeep/access.py) |
|---|---|---|
| olk_dom_and2_nk, _and3_nk, _or2_k, _buf_k | A | narrow: no Via1 Metal1 enclosure fits the pin anywhere |
| olk_dom_and3_k, _ao22_nk, _or2_nk | CLK | narrow |
| olk_dom_ao22_k | A2 | narrow |
| olk_dom_or4_k | B | narrow |
| olk_dom_or4_nk | C | narrow |
| olk_dr_mux2 (v1) | X (cmp4, cmp5, cmp6) | no on-track Via1 point |
| olk_se10_dff (v1) | Q (reg_a2, reg_a3, reg_b2, reg_b3) | no on-track Via1 point |
| olk_tspc_dff (v1) | Q (reg_a7, reg_b7) | no on-track Via1 point |
| olk_c2mos_latch (v1) | Q | no on-track Via1 point |

Before the merge (generator v1 cells with Metal2 straps) the same probe stopped on all 23:
the first pin was X for most domino cells, A1 of `olk_dom_ao22_k` and A of `olk_dom_or4_nk`
(narrow), and the same v1 flip-flop and latch pins; those cells' own Metal2 blocked 6-17 of
the 8-19 Metal2 tracks over them. The access measure is stricter than the router (which may
let the via's Metal1 stick out of the pin where there is room, and tries off-track points):
an upper bound. This is the generator's to fix (issue 12); no cell is edited for the block.

Placed-block DRC (`olkeep/block/placed.py`, run by the same command when routing stops; on
main after the v2 merge: 0 violations, 70.1 s; the figures below are from before it): the
cells as placed after CTS, with the platform's fillers and decaps (OpenROAD
`filler_placement`: 194 added), the power grid and no signal wires, merged by ORFS's own
`def2stream.py` with its `klayout.lyt`: kit `run_drc.py --no_density` 0 violations (82.4 s),
566 instances, all 23 lab-cell instances in both row orientations next to fillers, decaps,
kit cells and each other. (A first, hand-run merge with the DEF outside ORFS's results folder
gave 1951 violations: the lyt's LEF paths are relative to the DEF, so KLayout did not read our
LEF and placed flipped cells as if 0 um tall, overlapping; the module writes the DEF beside
6_final.def.)

Generator v2 probe: the same steps (LEF by `olkeep.views.lef.write_lef`, netlist, ORFS to
global route, no Liberty) on the cells that branch gen-v2 had built (GDS copied from its
build folder; labs 1-2 Metal1-only from generator v2, the others from v1). At its checkpoint
53798d8 (17 cells, built 19:21-19:46): synth 7.1 s, floorplan 8.0 s, place 10.3 s, cts 6.2 s,
global route stops at pin access (70.0 s) on 19 of the 23 lab-cell instances; only
`olk_dom_and2_k`, `olk_domfl_and2`, `olk_dom_or2_nk` and `olk_dom_buf_nk` are reached:

| cell | first unreachable pin (instances) | access measure |
|---|---|---|
| olk_dom_and2_nk, _and3_nk, _or2_k | A | narrow |
| olk_dom_and3_k, _ao22_nk | CLK | narrow |
| olk_dom_ao22_k | A2 | narrow |
| olk_dom_buf_k | A | narrow |
| olk_dom_or4_k | B | narrow |
| olk_dom_or4_nk | C | narrow |
| olk_dr_mux2 (v1) | X (3) | no on-track Via1 point |
| olk_se10_dff (v1) | Q (4) | no on-track Via1 point |
| olk_tspc_dff (v1) | Q (2) | no on-track Via1 point |
| olk_c2mos_latch (v1) | Q | no on-track Via1 point |

The narrow pins are single 0.16 um Metal1 bars (at ca1cd37, e.g. and3_k C was
`RECT 2.62 1.57 3.305 1.73`; a Via1 needs about 0.21 x 0.29 um of Metal1). The v2 cells
carry no Metal2, so they block no Metal2 track. The access measure calls almost every v2 pin
narrow (61 of 66 at ca1cd37), yet the router reaches many of them (it may let the via's
Metal1 stick out of the pin where there is room): the measure is an upper bound, the
router's first-failing-pin list a lower bound. At the earlier commit ca1cd37 (15 cells) it
stopped on 12 instances. In a tree with gen-v2 merged, `python -m olkeep.block --variant
reach` repeats this.

With the router's access pads (olkeep/pins.py, branch pins at 73cc2a0, on the lab 1 sheets before
issue 14's resizing: 55 of 60 lab 1/2 signal pins on the kit LEF tracks), the same reach probe
(`.venv/bin/python -m olkeep.block --variant reach`, 141.8 s wall): synth 4.7 s, floorplan
5.9 s, place 10.9 s, cts 4.3 s, global route stops at pin access (40.4 s) on 12 of the 23
lab-cell instances, 2 of them lab 1/2 cells: `olk_dom_or2_nk` B (cmpl) and `olk_dom_or4_k` CLK
(or_a), the two pins the access measure lists for them in UNMET.md; 19 of the 21 lab 1/2
instances are reached (`olk_dom_and2_nk` CLK and `olk_dom_buf_nk` A/CLK too, off the
measure's tracks). The other 10 are the v1 cells as before: `olk_dr_mux2` X (3),
`olk_se10_dff` Q (4), `olk_tspc_dff` Q (2), `olk_c2mos_latch` Q. Placed-block DRC 0 (60.9 s).

Preview of the lab-cell variant itself (`.venv/bin/python -m olkeep.block --variant olkeep`
with the views helper's not yet committed lib/olkeep.v, olkeep_typ.lib and olkeep_slow.lib
copied into lib/ for the run, then removed; main's LEF): 55 instances, 17 of 22 lab cells;
Icarus 118 right, 0 wrong with the lab cells' models; synth 8.5 s, floorplan 11.5 s, place
28.0 s, cts 7.0 s (one tree on clk, 39 sinks: the domino CLK pins have rising/falling_edge
arcs and count as register sinks; `repair_clock_inverters` gives each clk_n sink its own copy
of the clock inverter; an earlier preview saw the clkd pair survive as `clkd_0_51`/`clkd_1_52`;
WNS 0, clk period_min 1.58 ns), then global route stops at pin access (162.9 s) on all 23
lab-cell instances, the same pins as the reach probe but `olk_dom_ao22_nk` A1 and
`olk_domfl_and2` X; placed-block DRC 0 violations (97.9 s); 320.6 s wall.

On main after the merges of this session (generator v2 with pins.py access pads and the
route_m2.py Metal2 stage; issue 14's sheets; Liberty of all three corners on these layouts),
`.venv/bin/python -m olkeep.block --variant olkeep` (68.5 s wall, 4 cores): 55 instances, 17 of
22 lab cells, Icarus 118 right / 0 wrong; synth 3.1 s, floorplan 4.0 s, place 5.0 s, cts 3.1 s;
global route stops at pin access (23.9 s) on 12 pins (DRT-0073): 3 on lab 1/2 cells, each a
narrow pin the access measure also lists (`olk_dom_or2_nk` B, `olk_dom_buf_nk` CLK,
`olk_dom_or4_k` CLK), and 9 on the Metal2 cells (`olk_dr_mux2` X x3, `olk_se10_dff` Q x3,
`olk_tspc_dff` Q x2, `olk_c2mos_latch` D), whose own Metal2 blocks 50-89 % of the tracks over
them. Placed-block DRC 0 violations (27.3 s).

- Block: every lab cell in the routed block (22 of 22 lab cells placed and routed by ORFS, merged GDS DRC and LVS clean) **NOT met**: measured: 17 of 22 lab cells used (olk_dr_xor2, olk_tgms_dff, olk_lp16_dff, olk_ppi18_dff, olk_crsa_dff are refused by the generator; the 17 that build have LEF and typ Liberty on main), and the flow stops at global route on pins the router cannot reach (`.venv/bin/python -m olkeep.block --variant olkeep`; reach probe above).

## Tests

`tests/test_block.py` runs the FULL flow of the control design (synth to finish, then DRC and
LVS) and of the lab-cell design when any lab cell has its views, and checks that the lab-cell
result is what the line above states (a figure marked not met there is a row of UNMET.md
through `olkeep/unmet.py`'s report measure). With today's main (no Liberty, so only the
control runs the flow) the file took 4.9 min on the loaded 8-core machine and 8.7 min on 2
cores (`taskset -c 0,1 .venv/bin/python -m pytest -q tests/test_block.py`, load average above
20). Once the Liberty lands, the lab-cell flow adds about 3 min while it stops at global route
and about the control's time once it routes; the reach probe is not run by the tests.
