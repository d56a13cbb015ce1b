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
-> `place.py` (CP-SAT, proves the minimum width) -> `route.py` (z3, Metal1 grid with Via1/Metal2
crossings) -> `draw.py` (klayout.db, frame from `frame.py`) -> `drc.py`/`check.py` (the kit's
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
`bench-timestep.md` says how the extracted bench's time-step cap and its 1e15 ohm node shunt
move the hold figures (`python -m olkeep.bench.timestep`).

`shared/` holds the reference documents (the mission, the seed paper, the measured notes),
copied byte for byte by `make shared` (`tools/copy_shared.sh`), with `shared/INDEX.md`.

## Unmet figures and releases

`UNMET.md` is the one list of figures not yet met (aim, measured value, command, cause);
nothing else is skipped or marked expected-to-fail. `.ci/run` prints it before the tests,
`make unmet` (and `tests/test_unmet.py`) checks it both ways against what is measured
(`olkeep/unmet.py`), and `make release VERSION=x.y.z` refuses while it holds a row.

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

Reference layouts are generated, DRC and LVS clean for lab 1 (12 cells), lab 2, lab 4, lab 3's
olk_dr_mux2 and lab 5's olk_se10_dff (these two one gate column wider than the proven minimum:
the minimum placement does not route, so `make lab3` / `make lab5` still report their width).
olk_dr_xor2, olk_tgms_dff, olk_lp16_dff, olk_ppi18_dff and olk_crsa_dff are placed (proven
optimum) but not routed: the channel between the N and P rows runs out of capacity without
offset (poly-jog) gate contacts. `reports/widths.md` says which.

Work not yet on main, in this repository's branches: `gen-v2` (generator v2: split-gate
columns, jogged gate contacts, a ladder of placement models, Via1 access pads on the LEF
tracks; 19 of 22 cells build there, olk_dr_xor2 and olk_tgms_dff included),
`views-integration` (LEF, Liberty at the kit's three corners, Verilog models and the
Verilog == ngspice check and grader row, on today's cells; 13 tests still fail there) and
`block` (the ORFS block flow, built on gen-v2; routing stops on unreachable pins).
