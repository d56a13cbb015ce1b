* olk_tgms_dff: reference transmission-gate master-slave flip-flop, rising edge.
* Four transmission gates and four inverters, 16 transistors. As in the paper
* the complementary clock comes from outside the cell (CLK_N pin).
* Master: TG1 passes D while CLK is low; I2 + TG2 close its loop while CLK is high.
* Slave: TG3 passes the master while CLK is high; I4 + TG4 close its loop while CLK is low.
.SUBCKT olk_tgms_dff Q CLK CLK_N D VDD VSS
MN1 m1 CLK_N D VSS sg13_lv_nmos W=0.50u L=0.13u
MP1 m1 CLK D VDD sg13_lv_pmos W=0.74u L=0.13u
MN2 m2 m1 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP2 m2 m1 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN3 m3 m2 VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP3 m3 m2 VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN4 m1 CLK m3 VSS sg13_lv_nmos W=0.30u L=0.13u
MP4 m1 CLK_N m3 VDD sg13_lv_pmos W=0.30u L=0.13u
MN5 s1 CLK m2 VSS sg13_lv_nmos W=0.50u L=0.13u
MP5 s1 CLK_N m2 VDD sg13_lv_pmos W=0.74u L=0.13u
MN6 Q s1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP6 Q s1 VDD VDD sg13_lv_pmos W=1.06u L=0.13u
MN7 s3 Q VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP7 s3 Q VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN8 s1 CLK_N s3 VSS sg13_lv_nmos W=0.30u L=0.13u
MP8 s1 CLK s3 VDD sg13_lv_pmos W=0.30u L=0.13u
.ENDS
