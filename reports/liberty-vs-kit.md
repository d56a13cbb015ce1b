# Our characterizer on the kit's own cells vs the kit's typ Liberty

Regenerate: `make liberty-check` (`.venv/bin/python -m olkeep.views kit-check`), 112 s wall here (4 of 4 cells simulated, the rest from the cache; ngspice time of the tables: sg13g2_inv_1 4 s, sg13g2_and2_1 11 s, sg13g2_or4_1 42 s, sg13g2_dfrbp_1 55 s). Cells: sg13g2_inv_1, sg13g2_and2_1, sg13g2_or4_1, sg13g2_dfrbp_1, each from the kit GDS through the same klayout-pex flow (olkeep/pex.py) and the same decks as our cells (olkeep/views/char.py), at the kit's typ corner (typ_1p20V_25C: mos_tt, 1.2 V, 25 C), on the kit's 7 x 7 indices; compared with libs.ref/sg13g2_stdcell/lib at every table point. Error = (ours - kit) / kit; statistics over |error|.

Aim: median <= 5 % and worst <= 10 % on delay and transition tables.

| table kind | points | median % | 90th pct % | worst % | worst at | aim |
|---|---|---|---|---|---|---|
| cell_rise | 441 | 3.4 | 6.7 | 13.1 | sg13g2_or4_1 D>X slew 2.5074 ns, load 0.001 pF (ours 0.3544, kit 0.3135) | not met |
| cell_fall | 441 | 3.4 | 6.7 | 13.3 | sg13g2_or4_1 D>X slew 0.0186 ns, load 0.001 pF (ours 0.1594, kit 0.1407) | not met |
| rise_transition | 441 | 0.6 | 4.6 | 14.6 | sg13g2_or4_1 D>X slew 0.0186 ns, load 0.001 pF (ours 0.018, kit 0.01572) | not met |
| fall_transition | 441 | 1.1 | 5.2 | 13.7 | sg13g2_or4_1 D>X slew 0.0186 ns, load 0.001 pF (ours 0.04057, kit 0.03568) | not met |
| rise_power | 441 | 23.6 | 95.8 | 271.6 | sg13g2_inv_1 A>Y slew 0.3294 ns, load 0.3 pF (ours 0.005251, kit 0.001413) | - |
| fall_power | 441 | 55.7 | 101.0 | 194.4 | sg13g2_inv_1 A>Y slew 0.0966 ns, load 0.001 pF (ours -0.001348, kit 0.001429) | - |
| pin capacitance | 18 | 36.8 | 53.4 | 66.6 | sg13g2_dfrbp_1 CLK (ours 0.004225, kit 0.002536) | - |

Per cell and arc (delay and transition tables, median / worst |error| %):

| cell | arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A>Y | 2.4 / 10.6 | 1.6 / 10.5 | 3.0 / 7.5 | 2.5 / 8.1 |
| sg13g2_and2_1 | A>X | 3.3 / 9.8 | 2.9 / 8.5 | 0.5 / 10.3 | 0.5 / 10.3 |
| sg13g2_and2_1 | B>X | 3.1 / 9.1 | 2.6 / 8.6 | 0.5 / 10.6 | 0.4 / 9.9 |
| sg13g2_or4_1 | A>X | 3.3 / 10.0 | 2.6 / 7.3 | 0.6 / 12.5 | 1.5 / 13.5 |
| sg13g2_or4_1 | B>X | 3.2 / 9.0 | 3.3 / 7.4 | 0.7 / 12.6 | 1.5 / 13.6 |
| sg13g2_or4_1 | C>X | 3.7 / 10.2 | 4.7 / 10.1 | 0.6 / 13.5 | 1.4 / 13.5 |
| sg13g2_or4_1 | D>X | 4.2 / 13.1 | 5.7 / 13.3 | 0.6 / 14.6 | 1.4 / 13.7 |
| sg13g2_dfrbp_1 | CLK>Q | 3.4 / 6.4 | 5.4 / 9.4 | 0.5 / 10.1 | 0.7 / 10.3 |
| sg13g2_dfrbp_1 | CLK>Q_N | 4.4 / 9.5 | 3.3 / 6.2 | 0.7 / 9.3 | 1.3 / 7.5 |

## Where the differences come from (explained, not tuned away)

- The points over 10 % sit at the smallest load, 0.001 pF: cell_rise 6 of 6; cell_fall 4 of 4; rise_transition 7 of 7; fall_transition 22 of 22 points over 10 % are in that column. Without it the worst errors are cell_rise 9.0 %, cell_fall 9.5 %, rise_transition 4.6 %, fall_transition 4.7 %. There the output's load is mostly the cell's own drain and wiring capacitance, so the difference is the parasitic extraction: ours is klayout-pex 2.5D (RC; CC where kpex's own check rejects RC), the kit's the QRC deck of its characterization (ReleaseNotes.txt, rev 0.1.0); our 0.001 pF delays and transitions come out higher, i.e. more capacitance on the output node.
- Stimulus: as the kit's release notes say of its own characterization ('buf_1' active driver), our input edges have the shape of the kit's sg13g2_buf_1 output (olkeep/views/driver.py), scaled to the index's 20-80 % time. With ideal linear ramps (char.STIMULUS = 'ramp'; measured on inv_1 while this was built, not rerun by this command) the errors along the table's diagonal (input slew comparable to the output transition) were 8-18 % on inv_1; with the driver shape they are 2-4 %.
- Simulator settings: ngspice-45 with the kit's PSP models, each table point its own run, reltol 1e-4, trtol 0.05, 50 ps maximum step (olkeep/views/char.py RUN_OPTIONS); reports/char-accuracy.md compares them with a 2 ps / reltol 1e-5 run.
- Internal power and pin capacitance are not aims. Ours: internal energy = supply energy over the edge less C_load x VDD^2 on a rising output; pin capacitance = the pin's charge over its edge / VDD with the output unloaded, Miller charge included. The kit does not state its conventions; the differences (power 2-4x on inv_1, capacitance +37 % median) say they differ.

Aims, per table kind:

- cell_rise (characterizer vs kit typ Liberty on kit cells, cell_rise: median <= 5 %, worst <= 10 %): median 3.4 %, worst 13.1 %: **NOT met**.
- cell_fall (characterizer vs kit typ Liberty on kit cells, cell_fall: median <= 5 %, worst <= 10 %): median 3.4 %, worst 13.3 %: **NOT met**.
- rise_transition (characterizer vs kit typ Liberty on kit cells, rise_transition: median <= 5 %, worst <= 10 %): median 0.6 %, worst 14.6 %: **NOT met**.
- fall_transition (characterizer vs kit typ Liberty on kit cells, fall_transition: median <= 5 %, worst <= 10 %): median 1.1 %, worst 13.7 %: **NOT met**.

## The output node's own capacitance (measured)

A transition table implies the capacitance the output node carries itself: tr(C) = k (C_own + C), k from the table's first two loads at the smallest input slew (olkeep/views/selfcap.py; for a two-stage cell C_own also carries the first stage's share). The kit's tables were made on its QRC extraction, ours on klayout-pex 2.5D. To split ours, the same decks run on the extracted netlist with every capacitor removed (devices with their layout junctions and the wire resistance only: 'devices'); 'klayout-pex wiring' is the sum of its capacitors with one terminal on the output net.

| cell | arc | edge | C_own kit fF | C_own ours fF | C_own devices fF | ours - kit fF | kit - devices fF | ours - devices fF | klayout-pex wiring on the output fF | our transition at 0.001 pF vs kit % |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A>Y | rise | 2.21 | 2.43 | 2.16 | +0.23 | +0.04 | +0.27 | 0.33 | +7.5 |
| sg13g2_inv_1 | A>Y | fall | 2.59 | 2.75 | 2.48 | +0.16 | +0.11 | +0.27 | 0.33 | +5.2 |
| sg13g2_and2_1 | A>X | rise | 3.87 | 4.38 | 3.74 | +0.51 | +0.14 | +0.65 | 0.35 | +10.3 |
| sg13g2_and2_1 | A>X | fall | 4.09 | 4.62 | 3.92 | +0.53 | +0.17 | +0.70 | 0.35 | +10.3 |
| sg13g2_and2_1 | B>X | rise | 3.86 | 4.40 | 3.72 | +0.53 | +0.14 | +0.68 | 0.35 | +10.6 |
| sg13g2_and2_1 | B>X | fall | 4.30 | 4.84 | 4.13 | +0.54 | +0.17 | +0.71 | 0.35 | +9.9 |
| sg13g2_or4_1 | A>X | rise | 3.71 | 4.33 | 3.65 | +0.62 | +0.07 | +0.68 | 0.37 | +12.5 |
| sg13g2_or4_1 | A>X | fall | 10.20 | 11.71 | 10.14 | +1.52 | +0.05 | +1.57 | 0.37 | +13.4 |
| sg13g2_or4_1 | B>X | rise | 3.53 | 4.12 | 3.44 | +0.59 | +0.09 | +0.68 | 0.37 | +12.6 |
| sg13g2_or4_1 | B>X | fall | 10.19 | 11.76 | 10.12 | +1.56 | +0.07 | +1.63 | 0.37 | +13.6 |
| sg13g2_or4_1 | C>X | rise | 3.26 | 3.84 | 3.16 | +0.58 | +0.10 | +0.69 | 0.37 | +13.5 |
| sg13g2_or4_1 | C>X | fall | 10.26 | 11.74 | 10.13 | +1.48 | +0.13 | +1.61 | 0.37 | +13.5 |
| sg13g2_or4_1 | D>X | rise | 3.03 | 3.63 | 2.96 | +0.60 | +0.07 | +0.67 | 0.37 | +14.6 |
| sg13g2_or4_1 | D>X | fall | 10.24 | 11.76 | 10.13 | +1.52 | +0.11 | +1.64 | 0.37 | +13.7 |
| sg13g2_dfrbp_1 | CLK>Q/Q_N | rise | 4.40 | 5.00 | 4.19 | +0.60 | +0.21 | +0.82 | 0.39 | +9.7 |
| sg13g2_dfrbp_1 | CLK>Q/Q_N | fall | 4.66 | 5.36 | 4.44 | +0.70 | +0.22 | +0.92 | 0.39 | +10.3 |

Our tables imply +0.16 to +1.56 fF more on the output node than the kit's (median +0.60 fF). Over the devices alone, klayout-pex's capacitors add +0.27 to +1.64 fF (median +0.69), the kit's extraction +0.04 to +0.22 fF (median +0.11): the difference is the parasitic capacitance the two extractions put on the cell's own nodes. At the 0.001 pF load it is the whole difference: with a C_own of a few fF, 0.5-1.5 fF more is 10-15 % more transition and delay there, and under 1 % at the loads where the external capacitance dominates, which is why the medians meet the aim and the worst points do not.
