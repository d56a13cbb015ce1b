# Our characterizer on the kit's own cells vs the kit's typ Liberty

Regenerate: `make liberty-check` (`.venv/bin/python -m olkeep.views kit-check`), 1 s wall here (0 of 4 cells simulated, the rest from the cache; ngspice time of the tables: sg13g2_inv_1 9 s, sg13g2_and2_1 62 s, sg13g2_or4_1 219 s, sg13g2_dfrbp_1 653 s). Cells: sg13g2_inv_1, sg13g2_and2_1, sg13g2_or4_1, sg13g2_dfrbp_1, each from the kit GDS through the same klayout-pex flow (olkeep/pex.py) and the same decks as our cells (olkeep/views/char.py), at the kit's typ corner (typ_1p20V_25C: mos_tt, 1.2 V, 25 C), on the kit's 7 x 7 indices; compared with libs.ref/sg13g2_stdcell/lib at every table point. Error = (ours - kit) / kit; statistics over |error|.

Aim: median <= 5 % and worst <= 10 % on delay and transition tables.

| table kind | points | median % | 90th pct % | worst % | worst at | aim |
|---|---|---|---|---|---|---|
| cell_rise | 441 | 3.3 | 6.7 | 13.1 | sg13g2_or4_1 D>X slew 2.5074 ns, load 0.001 pF (ours 0.3544, kit 0.3135) | not met |
| cell_fall | 441 | 3.4 | 6.7 | 13.3 | sg13g2_or4_1 D>X slew 0.0186 ns, load 0.001 pF (ours 0.1594, kit 0.1407) | not met |
| rise_transition | 441 | 0.6 | 4.6 | 15.0 | sg13g2_or4_1 D>X slew 0.0186 ns, load 0.001 pF (ours 0.01807, kit 0.01572) | not met |
| fall_transition | 441 | 1.1 | 4.9 | 16.0 | sg13g2_dfrbp_1 CLK>Q slew 0.6408 ns, load 0.001 pF (ours 0.01849, kit 0.01594) | not met |
| rise_power | 441 | 23.6 | 95.7 | 272.1 | sg13g2_inv_1 A>Y slew 0.3294 ns, load 0.3 pF (ours 0.005257, kit 0.001413) | - |
| fall_power | 441 | 55.6 | 101.0 | 194.4 | sg13g2_inv_1 A>Y slew 0.0966 ns, load 0.001 pF (ours -0.001348, kit 0.001429) | - |
| pin capacitance | 18 | 36.7 | 53.3 | 66.7 | sg13g2_dfrbp_1 CLK (ours 0.004227, kit 0.002536) | - |

Per cell and arc (delay and transition tables, median / worst |error| %):

| cell | arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| sg13g2_inv_1 | A>Y | 2.4 / 10.6 | 1.6 / 10.6 | 3.0 / 7.5 | 2.5 / 7.8 |
| sg13g2_and2_1 | A>X | 3.3 / 9.8 | 2.9 / 8.5 | 0.4 / 9.8 | 0.5 / 10.9 |
| sg13g2_and2_1 | B>X | 3.2 / 9.2 | 2.6 / 8.6 | 0.4 / 10.1 | 0.4 / 10.0 |
| sg13g2_or4_1 | A>X | 3.3 / 10.0 | 2.6 / 7.3 | 0.6 / 12.2 | 1.5 / 13.3 |
| sg13g2_or4_1 | B>X | 3.3 / 9.0 | 3.3 / 7.4 | 0.6 / 12.2 | 1.5 / 13.6 |
| sg13g2_or4_1 | C>X | 3.7 / 10.2 | 4.7 / 10.1 | 0.5 / 13.5 | 1.4 / 13.4 |
| sg13g2_or4_1 | D>X | 4.2 / 13.1 | 5.7 / 13.3 | 0.6 / 15.0 | 1.4 / 13.3 |
| sg13g2_dfrbp_1 | CLK>Q | 3.3 / 6.4 | 5.4 / 9.5 | 0.5 / 13.2 | 0.7 / 16.0 |
| sg13g2_dfrbp_1 | CLK>Q_N | 4.4 / 9.5 | 3.2 / 6.2 | 0.7 / 11.8 | 1.3 / 9.1 |

## Where the differences come from (explained, not tuned away)

- The points over 10 % sit at the smallest load, 0.001 pF: cell_rise 6 of 6; cell_fall 4 of 4; rise_transition 16 of 16; fall_transition 24 of 24 points over 10 % are in that column. Without it the worst errors are cell_rise 9.0 %, cell_fall 9.5 %, rise_transition 4.6 %, fall_transition 4.8 %. There the output's load is mostly the cell's own drain and wiring capacitance, so the difference is the parasitic extraction: ours is klayout-pex 2.5D (RC; CC where kpex's own check rejects RC), the kit's the QRC deck of its characterization (ReleaseNotes.txt, rev 0.1.0); our 0.001 pF delays and transitions come out higher, i.e. more capacitance on the output node.
- Stimulus: as the kit's release notes say of its own characterization ('buf_1' active driver), our input edges have the shape of the kit's sg13g2_buf_1 output (olkeep/views/driver.py), scaled to the index's 20-80 % time. With ideal linear ramps (char.STIMULUS = 'ramp'; measured on inv_1 while this was built, not rerun by this command) the errors along the table's diagonal (input slew comparable to the output transition) were 8-18 % on inv_1; with the driver shape they are 2-4 %.
- Simulator settings: ngspice-45 with the kit's PSP models, reltol 1e-4, trtol 1, 50 ps maximum step: delays within 0.6 % and transitions within 2.5 % of a 2 ps / reltol 1e-4 run (kit inv_1).
- Internal power and pin capacitance are not aims. Ours: internal energy = supply energy over the edge less C_load x VDD^2 on a rising output; pin capacitance = the pin's charge over its edge / VDD with the output unloaded, Miller charge included. The kit does not state its conventions; the differences (power 2-4x on inv_1, capacitance +37 % median) say they differ.

Aims, per table kind:

- cell_rise (characterizer vs kit typ Liberty on kit cells, cell_rise: median <= 5 %, worst <= 10 %): median 3.3 %, worst 13.1 %: **NOT met**.
- cell_fall (characterizer vs kit typ Liberty on kit cells, cell_fall: median <= 5 %, worst <= 10 %): median 3.4 %, worst 13.3 %: **NOT met**.
- rise_transition (characterizer vs kit typ Liberty on kit cells, rise_transition: median <= 5 %, worst <= 10 %): median 0.6 %, worst 15.0 %: **NOT met**.
- fall_transition (characterizer vs kit typ Liberty on kit cells, fall_transition: median <= 5 %, worst <= 10 %): median 1.1 %, worst 16.0 %: **NOT met**.
