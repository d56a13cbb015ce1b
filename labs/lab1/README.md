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
capacitance its NMOS is about twice the kit's. The script measures both on the schematic (tt 27 C)
and gives our pin the kit's charge less `WIRE_FF` = 1.0 fF: extraction adds more wiring to our pins
than to the kit's (measured on olk_dom_buf_k with a 2-finger data device: +1.59 fF against the
kit's +0.55 fF). A budget within 10 % of one 0.90 um finger stays one finger (`ONE_FINGER`: a
second finger's strip and wire on dyn cost more than the 10 %). Result: one 0.86-0.90 um finger
per data device, about 2.0 fF on the schematic; extracted, 2.3-3.1 fF against the kit's 3.5 fF.

## Step 2: logical effort

Unit inverter: NMOS 1, PMOS MU = 2 (textbook hole/electron ratio; the kit's own inverters use
1.5); delay in units of tau, effort delay f = g h per stage.

- Dynamic stage: n data NMOS of width w over a foot k w wide conduct like one NMOS of width
  w / (n + 1/k). For the unit inverter's pull-down, w = n + 1/k, so
  **g1 = (n + 1/k) / (1 + MU)** (footless: g1 = n / (1 + MU)). With k = 3 (the foot three times a
  data device): buffer/OR 0.44, AND2/AO22 0.78, AND3 1.11 (static NAND2 4/3, NOR4 3).
- High-skew output inverter: only X rising matters (X falls in precharge), so the PMOS is sized
  for the load and the NMOS is SKEW = 0.1 of it: **g2 = MU (1 + SKEW) / (1 + MU) = 0.73**.
- Path: H = C_L / C_in (C_in from step 1, about 2.0 fF: H = 11.8), F = g1 g2 H, best stage
  effort **f = sqrt(F)**, and the output inverter's input is C_dyn = g2 C_L / f. With the pin
  capacitance per um of step 1 that gives the output PMOS: 3.5 um for the buffer and the ORs
  (f = 1.96), 2.7 um for AND2 and AO22 (f = 2.6), 2.2 um for AND3 (f = 3.1). `sizing_method.le_plan`.
- What logical effort predicts against the kit (effort delay only, tau). sg13g2_and2_1 as built:
  NAND2 stage 4/3 x (1.86 um inverter / 1.48 um pin) = 1.7, output inverter 23.4 fF / 3.7 fF =
  6.3: **8.0**. Domino 2f: buffer 3.9 (0.49 of the kit), AND2 5.2 (0.65), AND3 6.2 (0.78).
  Parasitic delay comes on top and is larger for the domino stage (the foot and the series
  stack's inner nets, the keeper's drain on dyn), so logical effort already says AND2 and AND3
  cannot reach 0.6 at equal input capacitance, and the buffer only just; the ORs have a wide
  margin against sg13g2_or4_1, whose worst arc is its four-PMOS NOR4 stage (g = 3) pulling up.

## Step 3: the sweep chooses

Around the logical-effort point the script runs (`olkeep/bench/size.py`, schematic netlists of
the CDL in the extracted bench's fast deck, mos_tt 27 C, three decks side by side) every
combination of: data width (step 1), output PMOS (logical effort's finger count, capped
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

| keeper cell | keeper / pull-down (tt 27 C) | extracted hold margin mV, keeper (window ns) | no-keeper twin (its window) | twin at the keeper's window | schematic margin mV at 150 / 250 / 350 / 450 mV input noise, keeper | same, twin |
|---|---|---|---|---|---|---|
| olk_dom_buf_k | 0.10 | 502 (10000) | 112 (850) | -692 | 501 / 501 / 494 / 452 | 29 / -698 / -698 / -698 |
| olk_dom_and2_k | 0.18 | 515 (10000) | 63 (3950) | -236 | 515 / 515 / 514 / 504 | 12 / -683 / -684 / -685 |
| olk_dom_and3_k | 0.25 | 515 (20000) | 62 (7750) | -273 | 515 / 515 / 515 / 509 | 7 / -683 / -684 / -685 |
| olk_dom_or2_k | 0.11 | 501 (10000) | 93 (475) | -695 | 501 / 500 / 486 / 401 | 22 / -698 / -699 / -698 |
| olk_dom_or4_k | 0.12 | 515 (10000) | 57 (295) | -683 | 515 / 512 / 486 / 321 | 5 / -684 / -684 / -685 |
| olk_dom_ao22_k | 0.18 | 515 (10000) | 41 (2200) | -678 | 515 / 515 / 512 / 491 | 7 / -684 / -685 / -684 |

Keeper / pull-down: `olkeep.bench.domino.keeper_ratio`; extracted margins: reports/lab1.md (`make lab1-report`); schematic noise margins: `python -m olkeep.sizing_method --margins lab1`. Lab 2's footless AND2: keeper / pull-down 0.16. The keeper keeps dyn within 5-200 mV of VDD up to 450 mV of DC noise on every input for the whole 10-20 us window; without it, 250 mV of noise discharges dyn through VM in every cell, and even 150 mV leaves 5-30 mV (schematic) to 41-112 mV (extracted) at the twin's own short window.

## Confirmed on the extracted cells

`make lab1-report` (reports/lab1.md, section "Against the kit") extracts every cell (klayout-pex)
and puts it beside the extracted kit counterpart on one bench. Done when, extracted at tt 27 C,
every cell's data->X is at most 0.6 and its CLK->X at most 0.9 of the kit counterpart's worst
arc at equal data-input capacitance; `tests/test_extracted.py::test_against_kit` asserts each
target that is met, and the ones not met are rows of UNMET.md with the measured ratio.

Extracted at tt 27 C (reports/lab1.md; kit worst arc: sg13g2_and2_1 154.6 ps, its rise; sg13g2_or4_1 290.5 ps, its fall;
data pins 2.30-3.11 fF against the kit's 3.54 / 3.49 fF):

| cell | data->X ps | / kit (aim 0.6) | CLK->X ps | / kit (aim 0.9) | energy per cycle fJ (kit) | precharge ps |
|---|---|---|---|---|---|---|
| olk_dom_buf_k | 92.2 | 0.596 met | 105.0 | 0.679 met | 73.3 (48.5) | 352 |
| olk_dom_buf_nk | 86.2 | 0.557 met | 98.7 | 0.639 met | 67.6 (48.5) | 344 |
| olk_dom_and2_k | 131.4 | 0.850 **not met** | 139.8 | 0.905 **not met** | 68.1 (48.5) | 319 |
| olk_dom_and2_nk | 118.3 | 0.765 **not met** | 124.8 | 0.808 met | 62.9 (48.5) | 310 |
| olk_dom_and3_k | 167.7 | 1.085 **not met** | 178.0 | 1.152 **not met** | 70.2 (48.5) | 332 |
| olk_dom_and3_nk | 146.5 | 0.948 **not met** | 153.5 | 0.993 **not met** | 64.3 (48.5) | 321 |
| olk_dom_or2_k | 93.5 | 0.322 met | 104.7 | 0.361 met | 71.0 (54.9) | 344 |
| olk_dom_or2_nk | 86.3 | 0.297 met | 98.4 | 0.339 met | 68.4 (54.9) | 352 |
| olk_dom_or4_k | 108.3 | 0.373 met | 121.2 | 0.417 met | 70.4 (54.9) | 341 |
| olk_dom_or4_nk | 101.5 | 0.349 met | 112.7 | 0.388 met | 65.5 (54.9) | 334 |
| olk_dom_ao22_k | 137.0 | 0.471 met | 147.0 | 0.506 met | 70.8 (54.9) | 340 |
| olk_dom_ao22_nk | 116.7 | 0.402 met | 124.8 | 0.430 met | 63.5 (54.9) | 319 |

What it says:
- The buffer meets both (the keeper buffer with no room: 0.596); the ORs and the AO22 meet both by far, but against sg13g2_or4_1's worst arc, which is its slow falling output (four PMOS in series); against its rising output (152.8 ps) the ratios would be 0.57-0.96.
- AND2 and AND3 do not: logical effort puts AND2 at 0.55 and AND3 at 0.65 before parasitic delay, and extraction adds 12-20 % to our cells against 5 % to the kit's compact layout (our generator's wiring on dyn and on the pins). These are rows of UNMET.md.
- The domino cells spend 15-45 % more energy per operation than the kit gates in the cell itself, and their clock pin (6-10 fF) costs its driver another 9-14 fJ per cycle.
- Room left: the equal-capacitance budget is conservative. The script reserves WIRE_FF = 1.0 fF for our extra pin wiring; extracted, our pins come out 0.4-1.2 fF under the kit's. A second pass with each cell's own extracted wiring would widen the data devices of the cells with room (not done yet).

Lab 2's footless AND2 (same script, `lab2 --write`; no foot, so the stack is the two data
devices only): data 0.86 um, output PMOS 3.18 um (3 fingers), output NMOS 0.30 um, precharge
0.45 um. Extracted at tt 27 C on the same bench (`.venv/bin/python -m olkeep.bench.extracted --lab lab2`):
B (A high) -> X 120.8 ps, 0.78 of
sg13g2_and2_1's 154.6 ps, data pin 2.36 fF against 3.54 fF (not a lab 1 target; the lab 2 grader
compares a submission with this reference).
