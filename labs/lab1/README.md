# Lab 1: footed domino gates, and how they are sized

The six footed domino gates (buffer, AND2, AND3, OR2, OR4, AO22), each with and without a
keeper, and lab 2's footless AND2 are sized by one method: logical effort first, then ngspice
sweeps on the schematic choose, then the extracted cell confirms. The script that applies it
writes every sizing sheet and keeps the hand-written CDL (the schematic of record) in agreement:

```
.venv/bin/python -m olkeep.sizing_method lab1 --write     # lab 2: ... lab2 --write
.venv/bin/python -m olkeep.sizing_method --margins lab1   # hold / noise margins at ss 125 C
.venv/bin/python -m olkeep.bench.size <cell> --px 3.18 4.24 --foot 1.8 3.6 ...   # any sweep by hand
make lab1-report                                          # the extracted confirmation
```

`--write` rewrites only the `W=` and `ng=` values of the CDL's existing device cards (a card that
gains fingers gets `ng=N` after its `L=`) and the `.csv` sheet; `tests/test_inputs.py` and
`tests/test_sizing_method.py` refuse a sheet that disagrees with its CDL. What it chose and the
figures behind each choice: `reports/sizing_lab1.md`, `reports/sizing_lab2.md`.

## What is fixed

- L = 0.13 um on every device; sg13_lv_nmos / sg13_lv_pmos at 1.2 V.
- A finger is at most one row's Activ: 0.90 um NMOS, 1.06 um PMOS (`template.N_W_MAX`,
  `P_W_MAX`); wider devices take more fingers. A finger is at least 0.30 um (a contact fits).
- The topology and transistor count (lab.yaml): the keeper is two 0.30 um PMOS in series
  (L cannot grow, so stacking is how it gets weak).
- The bench (lab.yaml): 23.4 fF on X, 96.6 ps (20-80 %) ramps into a kit sg13g2_inv_1 on every
  input and the clock, mos_tt 27 C for speed, mos_ss 125 C for the hold test.

## Roles

`olkeep/bench/size.py:roles` names each device by where it sits: **pc** (PMOS gated by the clock),
**foot** (NMOS gated by the clock), **data** (the evaluation NMOS), **px / nx** (the output
inverter, gated by dyn), **keeper** (PMOS gated by X). n is the longest chain of data devices
from dyn to the foot (buffer, OR2, OR4: 1; AND2, AO22: 2; AND3: 3).

## Step 1: equal data-input capacitance sets the data width

The comparison is at equal data-input capacitance, so the data devices get the width at which
our worst data pin takes the same charge as the kit counterpart's worst pin on the same bench
(the rising edge in its sensitised arc, Miller included: `olkeep/bench/extracted.py`, pin charge
through a 0 V source between driver and pin). The kit's sg13g2_and2_1 pins are 0.64 N + 0.84 P;
the sg13g2_or4_1 pins 0.55 N + 1.00 P. A domino data pin drives an NMOS only, so at the same
capacitance its NMOS is about twice the kit's. The script measures both (schematic, tt 27 C),
aims 5 % under the kit's (extraction adds wiring to our pins, `CIN_MARGIN`), and tries that width
and 12 % / 25 % more, keeping only variants whose measured pin is within the budget (the pin
charge grows less than linearly once the device has two fingers).

## Step 2: logical effort

Unit inverter: NMOS 1, PMOS MU = 2 (textbook hole/electron ratio; the kit's own inverters use
1.5); delay in units of tau, effort delay f = g h per stage.

- Dynamic stage: n data NMOS of width w over a foot k w wide conduct like one NMOS of width
  w / (n + 1/k). For the unit inverter's pull-down, w = n + 1/k, so
  **g1 = (n + 1/k) / (1 + MU)** (footless: g1 = n / (1 + MU)). With k = 3 (the foot three times a
  data device): buffer/OR 0.44, AND2/AO22 0.78, AND3 1.11 (static NAND2 4/3, NOR4 3).
- High-skew output inverter: only X rising matters (X falls in precharge), so the PMOS is sized
  for the load and the NMOS is SKEW = 0.1 of it: **g2 = MU (1 + SKEW) / (1 + MU) = 0.73**.
- Path: H = C_L / C_in (C_in from step 1, about 2.7-3 fF: H = 8.4), F = g1 g2 H, best stage
  effort **f = sqrt(F)**, and the output inverter's input is C_dyn = g2 C_L / f. With the
  pin capacitance per um of step 1 that gives the output PMOS: 3.2 um for AND2 (f = 2.2), 4.2 um
  for the buffer and the ORs (f = 1.65), 2.7 um for AND3 (f = 2.6). `sizing_method.le_plan`.
- What logical effort predicts against the kit (effort delay only, tau). sg13g2_and2_1 as built:
  NAND2 stage 4/3 x (1.86 um inverter / 1.48 um pin) = 1.7, output inverter 23.4 fF / 3.7 fF =
  6.3: **8.0**. Domino 2f: buffer 3.3 (0.41 of the kit), AND2 4.4 (0.55), AND3 5.2 (0.65).
  Parasitic delay comes on top and is larger for the domino stage (the foot and the series
  stack's inner nodes, the keeper's drain on dyn), so logical effort already says AND2 sits at
  the 0.6 edge and AND3 cannot reach it; the ORs have a wide margin against sg13g2_or4_1, whose
  worst arc is its four-PMOS NOR4 stage (g = 3) pulling up.

## Step 3: the sweep chooses

Around the logical-effort point the script runs (`olkeep/bench/size.py`, schematic netlists of
the CDL in the extracted bench's fast deck, mos_tt 27 C, three decks side by side) every
combination of: data width (step 1's three), output PMOS (logical effort's finger count, capped
at 4 fingers, and one less), foot 2/3/4 fingers of 0.90 um, precharge 0.30/0.45 um, output NMOS
0.30/0.45 um (lab 2: no foot). It keeps the variants that evaluate correctly, precharge within
`PRE_MAX_PS` = 300 ps (CLK fall -> X fall at tt 27 C, leaving the 1 ns precharge phase room at
ss 125 C) and whose pin is within the capacitance budget, and picks the fastest data->X,
preferring the fewest fingers (cell width) among those within 1.5 % of it.

What the sweeps showed (reports/sizing_lab1.md has every cell):
- the foot matters even for data->X (it is in series): 2 -> 4 fingers gains 3-8 ps;
- the output PMOS beyond 3 fingers gains 1-2 ps (its gate loads dyn): logical effort's 4.2 um
  for the buffer is right, more would not pay;
- a smaller precharge and output NMOS each gain 1-3 ps, and cost precharge time, which is
  why PRE_MAX_PS bounds them.

## Step 4: the keeper

Not resized: two 0.30 um PMOS in series is the weakest keeper the rules allow. Its strength,
as the current ratio to the weakest pull-down with dyn at VDD/2 (mos_tt 27 C,
`olkeep.bench.domino.keeper_ratio`), and what it buys at mos_ss 125 C (margin = dyn - VM of the
output inverter at the end of half the stated low-clock period; every input held at the noise
level; `--margins`) are in the table below. The no-keeper twins hold only their own, much
shorter, stated period, and fail the keeper cell's (tests/test_extracted.py,
tests/test_bench_domino.py).

KEEPER_TABLE

## Confirmed on the extracted cells

`make lab1-report` (reports/lab1.md, section "Against the kit") extracts every cell (klayout-pex)
and puts it beside the extracted kit counterpart on one bench. Done when, extracted at tt 27 C,
every cell's data->X is at most 0.6 and its CLK->X at most 0.9 of the kit counterpart's worst
arc at equal data-input capacitance; `tests/test_extracted.py::test_against_kit` asserts each
target that is met, and the ones not met are rows of UNMET.md with the measured ratio.

RESULT_TABLE
