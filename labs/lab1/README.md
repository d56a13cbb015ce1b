# Lab 1: footed domino gates, and how they are sized

The six footed domino gates (buffer, AND2, AND3, OR2, OR4, AO22), each with and without a
keeper, and lab 2's footless AND2 are sized by one method: logical effort first, ngspice sweeps
on the schematic rank the variants, then generator v2 and the extracted cell decide (step 5).
The script that applies it writes every sizing sheet and keeps the hand-written CDL (the
schematic of record) in agreement:

```
.venv/bin/python -m olkeep.sizing_method lab1 --report    # steps 1-3: reports/sizing_lab1.md
.venv/bin/python -m olkeep.sizing_method lab1 --apply     # step 5: write V2_PICKS into the sheets
.venv/bin/python -m olkeep.sizing_method lab1 --margins   # hold / noise margins at ss 125 C
.venv/bin/python -m olkeep.bench.size <cell> --px 3.18 4.24 --foot 1.8 2.7 ...   # any sweep by hand
.venv/bin/python -m olkeep.build lab1 -j 2                # v2 widths (reports/widths.md: make lab1)
make lab1-report JOBS=2                                   # the extracted confirmation (reports/lab1.md)
```

Writing rewrites only the `W=` and `ng=` values of the CDL's existing device cards (a card that
gains fingers gets `ng=N` after its `L=`) and the `.csv` sheet; `tests/test_inputs.py` and
`tests/test_sizing_method.py` refuse a sheet that disagrees with its CDL or with V2_PICKS.

## What is fixed

- L = 0.13 um on every device; sg13_lv_nmos / sg13_lv_pmos at 1.2 V.
- A finger is at most one row's Activ: 0.90 um NMOS, 1.06 um PMOS (`template.N_W_MAX`,
  `P_W_MAX`); wider devices take more fingers. A finger is at least 0.30 um (a contact fits).
- The topology and transistor count (lab.yaml): the keeper is two 0.30 um PMOS in series
  (L cannot grow, so stacking is how it gets weak).
- The bench (lab.yaml): 23.4 fF on X, 96.6 ps (20-80 %) ramps into a kit sg13g2_inv_1 on every
  input and the clock, mos_tt 27 C for speed, mos_ss 125 C for the hold test.
- The hand sheet every cell starts from: data NMOS and foot 0.90 um (one finger), precharge
  0.60 um, output inverter P 2.12 um (2 fingers) / N 0.60 um.

## Roles

`olkeep/bench/size.py:roles` names each device by where it sits: **pc** (PMOS gated by the clock),
**foot** (NMOS gated by the clock), **data** (the evaluation NMOS), **px / nx** (the output
inverter, gated by dyn), **keeper** (PMOS gated by X). n is the longest chain of data devices
from dyn to the foot (buffer, OR2, OR4: 1; AND2, AO22: 2; AND3: 3).

## Step 1: equal data-input capacitance sets the data width

The comparison is at equal data-input capacitance, so the data devices get the width at which
our worst data pin takes no more charge than the kit counterpart's worst pin on the same bench
(the rising edge in its sensitised arc, Miller included: `olkeep/bench/extracted.py`, pin charge
through a 0 V source between driver and pin). The kit's sg13g2_and2_1 pins are 0.64 N + 0.84 P;
the sg13g2_or4_1 pins 0.55 N + 1.00 P. A domino data pin drives an NMOS only, so at the same
capacitance its NMOS is about twice the kit's. The script measures both on the schematic (tt 27 C)
and gives our pin the kit's charge less `WIRE_FF` = 1.0 fF (extraction adds more wiring to our
pins than to the kit's). A budget within 10 % of one 0.90 um finger stays one finger. Result: one
0.86-0.90 um finger per data device, about 2.0 fF on the schematic; extracted on v2, 2.33-2.63 fF
against the kit's 3.54 / 3.49 fF.

## Step 2: logical effort

Unit inverter: NMOS 1, PMOS MU = 2 (textbook hole/electron ratio; the kit's own inverters use
1.5); delay in units of tau, effort delay f = g h per stage.

- Dynamic stage: n data NMOS of width w over a foot k w wide conduct like one NMOS of width
  w / (n + 1/k), so **g1 = (n + 1/k) / (1 + MU)** (footless: g1 = n / (1 + MU)). With k = 3:
  buffer/OR 0.44, AND2/AO22 0.78, AND3 1.11 (static NAND2 4/3, NOR4 3).
- High-skew output inverter: only X rising matters (X falls in precharge), so the PMOS is sized
  for the load and the NMOS is SKEW = 0.1 of it: **g2 = MU (1 + SKEW) / (1 + MU) = 0.73**.
- Path: H = C_L / C_in (about 2.0 fF: H = 11.8), F = g1 g2 H, best stage effort **f = sqrt(F)**,
  and the output inverter's input is C_dyn = g2 C_L / f: output PMOS 3.5 um for the buffer and
  the ORs, 2.7 um for AND2 and AO22, 2.2 um for AND3 (`sizing_method.le_plan`).
- Against the kit (effort delay only, tau): sg13g2_and2_1 as built is 1.7 + 6.3 = **8.0**; domino
  2f: buffer 3.9 (0.49 of the kit), AND2 5.2 (0.65), AND3 6.2 (0.78). Parasitic delay comes on top
  and is larger for the domino stage (foot, the stack's inner nets, the keeper's drain on dyn):
  logical effort already says AND2 and AND3 cannot reach 0.6 at equal input capacitance, and the
  buffer only just; the ORs have a wide margin against sg13g2_or4_1, whose worst arc is its
  four-PMOS NOR4 stage (g = 3) pulling up.

## Step 3: the sweep ranks

Around the logical-effort point (`olkeep/bench/size.py`: schematic netlists in the extracted
bench's edges deck, mos_tt 27 C) every combination of: data width (step 1), output PMOS
(logical effort's finger count, capped at 4, and one less), foot 2/3/4 fingers of 0.90 um,
precharge 0.30/0.45 um, output NMOS 0.30/0.45 um (lab 2: no foot). Kept: variants that evaluate,
precharge within `PRE_MAX_PS` = 300 ps (schematic, tt 27 C; leaves the 1 ns precharge phase room
at ss 125 C) and stay within the pin budget; the fastest data->X wins, fewest fingers among those
within 2 %. reports/sizing_lab1.md lists each cell's pick. What the sweeps show:
- the foot matters even for data->X (it is in series): 1 -> 3 fingers gains 8-15 ps;
- the output PMOS beyond 3 fingers gains 1-2 ps (its gate loads dyn);
- a smaller precharge and output NMOS each gain 1-3 ps, and cost precharge time and charge on
  dyn (see step 5 for the no-keeper AND cells).

## Step 4: the keeper

Not resized: two 0.30 um PMOS in series is the weakest keeper the rules allow. Its strength, as
the current ratio to the weakest pull-down with dyn at VDD/2 (mos_tt 27 C,
`olkeep.bench.domino.keeper_ratio`, reports/schematic_domino.md), and what it buys at mos_ss
125 C (margin = dyn - VM of the output inverter at the end of half the stated low-clock period,
every input held at the noise level):

| keeper cell | keeper / pull-down (tt 27 C) | extracted hold margin mV (window ns) | no-keeper twin, its own window | twin at the keeper's window | schematic margin mV at 150 / 250 / 350 / 450 mV input noise, keeper | same, twin |
|---|---|---|---|---|---|---|
| olk_dom_buf_k | 0.11 | 515 (10000) | 54 (850) | -678 | 515 / 515 / 508 / 464 | 11 / -684 / -685 / -685 |
| olk_dom_and2_k | 0.18 | 515 (10000) | 28 (3950) | -418 | 515 / 515 / 514 / 503 | 4 / -646 / -648 / -648 |
| olk_dom_and3_k | 0.30 | 535 (20000) | 27 (7750) | -426 | 535 / 535 / 534 / 529 | 3 / -645 / -648 / -648 |
| olk_dom_or2_k | 0.16 | 552 (10000) | 23 (475) | -644 | 552 / 551 / 537 / 458 | 6 / -647 / -648 / -648 |
| olk_dom_or4_k | 0.16 | 552 (10000) | 21 (295) | -646 | 552 / 549 / 523 / 376 | 4 / -648 / -648 / -648 |
| olk_dom_ao22_k | 0.23 | 552 (10000) | 28 (2200) | -639 | 552 / 552 / 549 / 528 | 6 / -647 / -648 / -648 |

Extracted margins: reports/lab1.md (`make lab1-report`, ss 125 C, the lab's 150 mV input noise);
schematic noise margins: `python -m olkeep.sizing_method lab1 --margins`. The keeper keeps dyn
within 15-180 mV of its full level up to 450 mV of DC noise on every input for the whole 10-20 us
window; without it, 250 mV of noise discharges dyn through VM in every cell, and even 150 mV
leaves 3-11 mV (schematic) to 21-54 mV (extracted) at the twin's own short window. The lesson
is asserted by tests/test_extracted.py and tests/test_bench_domino.py.

## Step 5: generator v2 decides the width

Step 3's picks are the fastest, not the narrowest: built by generator v2 (Metal1 only, widths
proven optimal) they widen buf_k 7 -> 13 sites, buf_nk 5 -> 10, and2_k 8 -> 12, and2_nk 6 -> 9,
and3_k 9 -> 13, and3_nk 7 -> 10, or2_k 9 -> 13, or2_nk 7 -> 12, or4_k 11 -> 13, ao22_nk 8 -> 11,
and v2 refuses olk_dom_or4_nk and olk_dom_ao22_k (no placement model routes within the budget;
lab 1 has no fallback engine). Issue 12 asks lab 1's twelve cells for at most 84 sites in all, so
each cell takes the narrowest variant that v2 builds and that meets issue 14's ratios on the
extracted cell; where no variant within reach meets them, the one that costs no width; where
the hand sheet meets them already, the hand sheet. `sizing_method.V2_PICKS` records the choice,
`--apply` writes it. Variants built and measured (extracted, tt 27 C, ratio to the kit's worst
arc at equal data-pin capacitance; sites from `python -m olkeep.build lab1 -j 2`):

| cell | variant | sites | data->X / kit | CLK->X / kit | verdict |
|---|---|---|---|---|---|
| olk_dom_buf_k | hand sheet | 7 | 0.73 | 0.79 | data not met |
| | foot 1.8 (2), PX 3.18 (3), PC/NX 0.45 | 9 | 0.63 | 0.68 | data not met |
| | **foot 2.7 (3), PX 3.18 (3), PC/NX 0.45** | **10** | **0.587** | **0.65** | both met: taken |
| | step 3 (foot 3.6, PX 4.24, PC/NX 0.45, data 0.88) | 13 | 0.57 | 0.66 | met, 3 sites more |
| olk_dom_buf_nk | hand sheet | 5 | 0.68 | 0.72 | data not met |
| | **foot 1.8 (2), PX 3.18 (3), PC/NX 0.45** | **7** | **0.57** | **0.62** | both met: taken |
| | step 3 (foot 3.6, PX 4.24) | 10 | 0.54 | 0.61 | met, 3 sites more |
| olk_dom_and2_k | hand sheet | 8 | 0.95 | 1.00 | neither |
| | foot 1.8 (2), PX 3.18 (3), PC/NX 0.45 | 10 | 0.86 | 0.91 | neither |
| | **foot 2.7 (3), PX 3.18 (3), PC/NX 0.45** | **12** | **0.81** | **0.87** | CLK met: taken |
| olk_dom_and2_nk | **hand sheet** | **6** | **0.83** | **0.86** | CLK met: kept |
| | PC/NX 0.45 | 6 | 0.81 | 0.83 | fails its stated hold period (below) |
| | step 3 (foot 2.7, PX 3.18) | 9 | 0.72 | 0.76 | data still not met, 3 sites |
| olk_dom_and3_k | hand sheet | 9 | 1.21 | 1.25 | neither |
| | **PC/NX 0.45** | **9** | **1.17** | **1.21** | neither, no width: taken |
| | step 3 (foot 2.7, PX 3.18) | 13 | 1.05 | 1.10 | neither, 4 sites |
| | data 1.2 um (2 fingers), foot 1.8, PX 3.18 | - | - | - | v2 refuses it |
| olk_dom_and3_nk | **hand sheet** | **7** | **1.01** | **1.04** | neither: kept |
| | PC/NX 0.45 | 7 | 0.97 | 1.01 | fails its stated hold period |
| | step 3 (foot 2.7, PX 3.18) | 10 | 0.89 | 0.93 | neither, 3 sites |
| | data 1.2 um (2 fingers), foot 1.8, PX 3.18 | - | - | - | v2 refuses it |
| OR2, OR4, AO22 (both drives) | **hand sheet** | 9 / 7, 11 / 9, 10 / 8 | 0.36-0.53 | 0.39-0.57 | both met: kept |

The step 3 rows are the picks of the method's first run (branch `sizing`, 7665f6b), built on v2;
today's reports/sizing_lab1.md picks the same within 0.02 um of data width, except and3_nk
(output PMOS 2.12 um / NMOS 0.30 um now win the 2 % tie on fewer fingers).

No-keeper AND2/AND3 keep the hand sheet: a 0.45 um precharge leaks less into dyn and a 0.45 um
output NMOS holds less charge on it, and the schematic twins then fall through VM before half
their stated low-clock period at ss 125 C (and2_nk at 3633 ns of 3950, and3_nk at 7059 ns of
7750: tests/test_bench_domino.py::test_hold_at_slow_125C).

Width cost: lab 1 goes from 96 to 104 sites (buf_k +3, buf_nk +2, and2_k +3 (model T at 11 once
the placer's proof budget was raised to 20 per width), every other cell
unchanged); each site buys a target met (buf_k data->X, buf_nk data->X, and2_k CLK->X). The 84-site
aim of issue 12 is further away; UNMET.md says so.

## Confirmed on the extracted cells

`make lab1-report` (reports/lab1.md, section "Against the kit") extracts every cell (klayout-pex)
and puts it beside the extracted kit counterpart on one bench. Done when, extracted at tt 27 C,
every cell's data->X is at most 0.6 and its CLK->X at most 0.9 of the kit counterpart's worst arc
at equal data-input capacitance; `tests/test_extracted.py::test_against_kit` asserts each target
that is met, and the ones not met are rows of UNMET.md with the measured ratio.

Extracted at tt 27 C on generator v2 (reports/lab1.md; kit worst arc: sg13g2_and2_1 154.6 ps, its
rise; sg13g2_or4_1 290.5 ps, its fall; data pins 2.33-2.63 fF against the kit's 3.54 / 3.49 fF):

| cell | sites | data->X ps | / kit (aim 0.6) | CLK->X ps | / kit (aim 0.9) | energy per CLK cycle fJ (kit toggle) | precharge ps |
|---|---|---|---|---|---|---|---|
| olk_dom_buf_k | 10 (was 7) | 90.8 | 0.59 met | 100.9 | 0.65 met | 64.4 (48.5) | 296.3 |
| olk_dom_buf_nk | 7 (was 5) | 89.1 | 0.58 met | 96.4 | 0.62 met | 58.4 (48.5) | 276.8 |
| olk_dom_and2_k | 11 (was 8) | 127.8 | 0.83 **not met** | 136.3 | 0.88 met | 68.0 (48.5) | 314.4 |
| olk_dom_and2_nk | 6 | 133.6 | 0.86 **not met** | 137.5 | 0.89 met | 55.2 (48.5) | 195.4 |
| olk_dom_and3_k | 9 | 180.5 | 1.17 **not met** | 186.6 | 1.21 **not met** | 61.2 (48.5) | 265.2 |
| olk_dom_and3_nk | 7 | 156.9 | 1.01 **not met** | 161.1 | 1.04 **not met** | 56.5 (48.5) | 200.0 |
| olk_dom_or2_k | 9 | 117.6 | 0.40 met | 128.3 | 0.44 met | 59.9 (54.9) | 198.5 |
| olk_dom_or2_nk | 7 | 109.4 | 0.38 met | 116.9 | 0.40 met | 55.3 (54.9) | 194.4 |
| olk_dom_or4_k | 11 | 130.2 | 0.45 met | 143.8 | 0.49 met | 64.1 (54.9) | 224.1 |
| olk_dom_or4_nk | 9 | 116.5 | 0.40 met | 127.7 | 0.44 met | 58.4 (54.9) | 214.6 |
| olk_dom_ao22_k | 10 | 157.1 | 0.54 met | 167.2 | 0.58 met | 62.8 (54.9) | 212.1 |
| olk_dom_ao22_nk | 8 | 134.3 | 0.46 met | 143.3 | 0.49 met | 56.2 (54.9) | 201.1 |

What it says:
- The buffers meet both (the keeper buffer with little room: 0.587); the ORs and the AO22 meet
  both by far on their hand sheets, but against sg13g2_or4_1's worst arc, its slow falling output
  (four PMOS in series); against its rising output (152.8 ps) the ratios would be 0.69-1.08.
- AND2 meets CLK->X (keeper twin only after 3 foot fingers), not data->X; AND3 meets neither:
  logical effort puts AND2 at 0.65 and AND3 at 0.78 before parasitic delay, and extraction adds
  8-18 % to our cells against 5 % to the kit's compact layout. These are rows of UNMET.md.
- The domino cells spend 10-40 % more energy per operation than the kit gates in the cell itself,
  and a wider foot raises the clock pin (3.0 fF hand sheet, 5.3-7.2 fF with 2-3 foot fingers).
- Room left: the equal-capacitance budget is conservative (our pins 0.9-1.2 fF under the kit's);
  two-finger data devices would use it, but v2 refuses them in the AND3 stacks today.

Lab 2's footless AND2 keeps its hand sheet (the same method applies; lab 2 is not one of issue
14's targets). On the same bench (`.venv/bin/python -m olkeep.bench.extracted --lab lab2`, tt 27 C): B (A high) -> X 120.3 ps, 0.78 of sg13g2_and2_1's
154.6 ps, its data pin 2.48 fF against the kit's 3.54 fF; step 3's variant (data 0.86, output
PMOS 3.18 um in 3 fingers, output NMOS 0.30, precharge 0.45 um) is not built on v2 yet.
