# Olkeep

Dynamic and clocked standard cells for IHP SG13G2 in 3.78 um rows that abut sg13g2_stdcell,
and the graded layout labs of a transistor-level course built on them.

On a fresh machine of this kind (IHP kit in `$PDK_ROOT`, pyenv's Python 3.12, ngspice, KLayout):

```
make          # build and grade the whole library
make test     # run the tests (what CI runs: .ci/run)
```

Both create `.venv` (Python 3.12, `requirements.txt`: klayout, klayout-pex, ortools, z3-solver,
numpy, matplotlib, pytest, pytest-xdist, PyYAML; installed with uv, bytecode compiled) on first use.
Every package named in the mission is served; none was replaced.

Other targets: `make lab1` (build and check lab 1's reference cells, writes `reports/widths.md`),
`make stubs` (stub GDS of every lab cell under `build/stubs/`), `make bench-gen` (placer and
router figures), `make sweep` (every corner and temperature). Everything built goes to `build/`.

## How a cell is made

`labs/<lab>/<cell>.cdl` (hand-written) -> `olkeep/cdl.py` -> `sizing.py` (the lab's sizing sheet)
-> `place.py` (CP-SAT, proves the minimum width) -> `route.py` (z3, poly and Metal1; `pins.py`
adds the block router's access pads to its model; in labs 3-6 then `route_m2.py`, the same with
short vertical Metal2 wires, where Metal1 alone does not route)
-> `draw.py` (klayout.db, frame from `frame.py`) -> `drc.py`/`check.py` (the kit's
`run_drc.py --no_density` on the cell alone and in every abutment, kit `run_lvs.py` against the CDL).
`olkeep/kit.py` is the only module that knows the kit; `olkeep/template.py` holds every process
constant, measured from the kit's own cells and re-measured by `tests/test_template.py`.

## The labs (22 cells)

| lab | cell | what it is | transistors |
|---|---|---|---|
| lab1 | olk_dom_buf_k | footed domino buffer, with keeper | 7 |
| lab1 | olk_dom_buf_nk | footed domino buffer, no keeper | 5 |
| lab1 | olk_dom_and2_k | footed domino AND2, with keeper | 8 |
| lab1 | olk_dom_and2_nk | footed domino AND2, no keeper | 6 |
| lab1 | olk_dom_and3_k | footed domino AND3, with keeper | 9 |
| lab1 | olk_dom_and3_nk | footed domino AND3, no keeper | 7 |
| lab1 | olk_dom_or2_k | footed domino OR2, with keeper | 8 |
| lab1 | olk_dom_or2_nk | footed domino OR2, no keeper | 6 |
| lab1 | olk_dom_or4_k | footed domino OR4, with keeper | 10 |
| lab1 | olk_dom_or4_nk | footed domino OR4, no keeper | 8 |
| lab1 | olk_dom_ao22_k | footed domino AND-OR 2-2, with keeper | 10 |
| lab1 | olk_dom_ao22_nk | footed domino AND-OR 2-2, no keeper | 8 |
| lab2 | olk_domfl_and2 | footless domino AND2 on a delayed clock CLKD | 7 |
| lab3 | olk_dr_xor2 | dual-rail footed domino XOR2 | 15 |
| lab3 | olk_dr_mux2 | dual-rail footed domino MUX2 | 15 |
| lab4 | olk_c2mos_latch | C2MOS dynamic latch | 8 |
| lab4 | olk_tspc_dff | TSPC rising-edge flip-flop | 11 |
| lab5 | olk_tgms_dff | 16T transmission-gate master-slave flip-flop | 16 |
| lab5 | olk_se10_dff | 10T single-edge flip-flop | 10 |
| lab5 | olk_lp16_dff | 16T low-power flip-flop without feedback short-circuit | 16 |
| lab5 | olk_ppi18_dff | 18T push-pull-isolation flip-flop | 18 |
| lab6 | olk_crsa_dff | 21T charge-recycling sense-amplifier flip-flop (sleep header, equaliser, footer) | 21 |

Each lab folder holds `lab.yaml` (cells and their stated load, slews, low-clock period for the
hold test, setup, input noise), and per cell the CDL and the sizing sheet (`device,type,W,L,fingers`;
1.2 V sg13_lv_nmos/pmos, L = 0.13 um). Stub GDS (frame only, at the reference width) are generated,
never committed: `make stubs`.

## Reports

`reports/` holds short reports, each with the command that regenerates it: `widths.md`
(reference widths, proofs, routing, DRC/LVS per lab), `placement.md` (placer on all 22 cells),
`bench-gen.md` (placer and router times), `stubs.md` (DRC times), `schematic_domino.md` and
`schematic_flops.md` (schematic benches), `lab1.md` (extracted benches, kit cells alongside),
`sweep.md` (every corner and temperature), `grades.md` (every reference graded), `access.md`
(block-router access: on-track Via1 points per pin and Metal2 track blockage, read with the kit
tech LEF, kit cells alongside: `python -m olkeep.access --report`; one GDS:
`python -m olkeep.access <gds> [cell...]`) and `pictures/<lab>.png` (each lab's cells beside
their kit neighbours, same scale: `python -m olkeep.pictures <lab>`).
`bench-timestep.md` says how the extracted bench's time-step caps and its 1e15 ohm node shunt
move its figures: a session is two ngspice decks, edges (delays, energy, setup, pin charge, 10 ps
cap) and hold (the long decays, stop/1000) (`python -m olkeep.bench.timestep`).
`sizing_lab1.md` is the sizing method's record (labs/lab1/README.md: logical effort, sweeps,
the width each sheet costs on generator v2; `python -m olkeep.sizing_method lab1 --report`).

`shared/` holds the reference documents (the mission, the seed paper, the measured notes),
copied byte for byte by `make shared` (`tools/copy_shared.sh`), with `shared/INDEX.md`.

## Unmet figures and releases

`UNMET.md` is the one list of figures not yet met (aim, measured value, command, cause);
nothing else is skipped or marked expected-to-fail. `.ci/run` prints it before the tests,
`make unmet` (and `tests/test_unmet.py`) checks it both ways against what is measured
(`olkeep/unmet.py`), and `make release VERSION=x.y.z` refuses while it holds a row.

## Views: LEF, Liberty, Verilog (`lib/`)

Every reference cell that builds gets its views from whatever `olkeep.build` drew
(`olkeep/views/`; a cell that lands later goes through the same code):

- `make lef` -> `lib/olkeep.lef`: a MACRO per cell, ports = the drawn pin geometry found
  through the layout's own connectivity, VDD/VSS as the kit's LEF writes them, OBS for the
  rest of Metal1/Metal2. OpenROAD reads it with the kit's tech LEF without a warning.
- `make liberty` -> `lib/olkeep_typ.lib`, `_slow.lib`, `_fast.lib` (the kit's 1.2 V corners
  typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, names/voltages/temperatures and the 7 x 7
  indices read from the kit's Liberty) and `lib/olkeep.v` (functional models with specify from
  the typ Liberty). Characterized on the klayout-pex netlists, one ngspice session per cell and
  corner, each table point its own transient run in it (`olkeep/views/runs.py`: the circuit is
  loaded once and altered per point, each run on its own time grid); stimulus edges shaped like
  the kit's own characterization driver. Domino cells: CLK rising_edge (evaluate) and falling_edge (precharge) arcs, data
  setup/hold to CLK; flip-flops/latches: ff/latch groups. The model is stated in
  `olkeep/views/liberty.py`. Results are cached by extracted netlist + deck; the committed
  cache `lib/char-cache/` lets a fresh clone regenerate the committed files without ngspice
  while its netlists are unchanged (the key ignores the order in which kpex lists a subckt's
  ports, which changes from run to run on one layout). `reports/characterization.md`: what
  each Liberty offers, the wall times, and how far the numerics move the tables
  (`python -m olkeep.views liberty --reference`: a 2 ps / reltol 1e-5 run; `python -m
  olkeep.views.libdiff OLD.lib NEW.lib` compares two Liberty files table by table).
- `make liberty-check` -> `reports/liberty-vs-kit.md`: the same characterizer on the kit's
  inv_1, and2_1, or4_1, dfrbp_1 against the kit's typ Liberty at every table point.
- `make bench-char`: characterization wall time per corner (cache ignored), and whether the
  committed Liberty equals the regenerated one.
- Verilog == ngspice (`olkeep/views/vcheck.py`, tests/test_views_verilog.py): every input
  vector / a data sequence on the model in Icarus and on the extracted netlist in ngspice at
  typ and slow; the grader's `verilog_match` row applies it to a student's extracted cell.

## Grading a student

```
.venv/bin/olkeep grade lab1 path/to/cell.gds|script.py --out build/grade   # or: make grade LAB=lab1 SUB=...
```

writes `score.md`, `score.json` and a picture of the submission beside the reference for each
lab cell found in the submission (the grader is `olkeep/grade/`: intake, rows, sheet, sandbox,
extracted; each stage prints its wall time). The DRC rows put every arrangement of every cell
into one kit run, spaced farther apart than the longest reach of any kit rule that can fire on
the drawn layers (`olkeep/drc_reach.py` reads it from the kit's rule decks: LU.a/LU.b, 20 um),
so `drc_alone` is the kit's verdict on the cell by itself; `make all` and `tests/test_grade.py`
compare it with a separate kit run on the cell alone. A submitted script may use 60 s of CPU time
(wall time only catches a script that waits); a layout identical to the reference is extracted
and simulated once. `.venv/bin/olkeep` is the venv's console entry (written by
`make venv`; the same as `.venv/bin/python -m olkeep`). Domino cells (labs 1-2) are graded on
the domino bench, latches and flip-flops (lab 4 today) on the flop bench (clock-to-Q, energy
per clock, function and hold time at ss/125 C, setup at ff/-40 C); `tests/cases/<lab>/` holds
the graded cases.

## Status

`UNMET.md` is the list of what is not met; `reports/widths.md` the state of every cell.

- Generator v2 (`place.py` in um with tight stacks and split gates, a model ladder ST/T/S/C each
  proven by CP-SAT; `geom.py` poly pads, jogs and bars; `route.py` a z3 router over poly and
  Metal1; `effort.py` one deterministic work budget per cell): lab 1 and lab 2 build Metal1 only
  (lab 1: 104 sites in all: 96 before issue 14's sizing widened buf_k, buf_nk and and2_k), DRC
  and LVS clean in every arrangement. Pin access (`pins.py`): the router chooses Via1 landing pads
  on the kit tech LEF's track crossings as part of its z3 model (pins with a pad raised first, then
  pins with two; further placements at the proven width tried while a pin has none); figures in
  `reports/access.md`.
- In labs 3-6 a placement Metal1 alone does not route gets a second try with vertical Metal2
  wires, one net per column, Via1 on a Metal1 node or strip (`route_m2.py`, its own z3 context):
  v2 builds the lab 4 latch (7 sites, model T) and TSPC (8, ST) and olk_se10_dff (9, ST, its
  proven optimum) this way. Most wires sit off the Metal2 tracks (a via pad needs the Metal1
  rows beside it free, which on-track positions seldom leave), so each blocks about two tracks
  (`reports/access.md`).
- Cells v2 cannot route in labs 3-6 are built by generator v1 (`olkeep/v1/`, the slot placer and
  Metal2 router as before issue 12, behind `gen.py`): olk_dr_mux2 (one column wider than proven;
  v2 finds no poly-feasible placement of it). olk_dr_xor2, olk_tgms_dff, olk_lp16_dff,
  olk_ppi18_dff and olk_crsa_dff are refused by both within their budgets.
- Views (`olkeep/views/`): `lib/olkeep.lef`, `lib/olkeep_{typ,slow,fast}.lib` from our ngspice runs
  on the extracted cells (cache in `lib/char-cache/`, keyed by the extracted netlist),
  `lib/olkeep.v` with specify; Verilog == ngspice (`python -m olkeep.views.vcheck --report`) and the
  grader row `verilog_match`; the characterizer on kit cells against the kit's Liberty
  (`make liberty-check`, `reports/liberty-vs-kit.md`).
  `lib/olkeep_{typ,slow,fast}.lib`, their caches, the LEF and `lib/olkeep.v` are regenerated on
  generator v2's layouts (`make bench-char`: 3.3 min for the three corners, one ngspice session per
  core on 8 quiet cores, the committed files reproduced byte for byte; reports/characterization.md).
- Block (`olkeep/block/`, `make block`): the domino comparator through ORFS; the kit-only control
  design routes with DRC 0 and LVS match; with our 17 cells global route stops on 12 pins the
  router cannot reach (3 narrow lab 1/2 pins, 9 on the Metal2 cells; `reports/block.md`).
- CI (`.ci/run` from a fresh clone on 2 cores): 453 passed in 2942-2993 s with load
  (`reports/ci.md`); the 30 min aim is a row of UNMET.md.
