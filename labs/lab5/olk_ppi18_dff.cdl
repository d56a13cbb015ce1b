* olk_ppi18_dff: 18-transistor push-pull-isolation flip-flop, rising edge.
* Reference master-slave, plus inverter I5 (MN9/MP9) and TG5 (MN10/MP10) that
* drive Q from the master while CLK is high, so Q is pushed from both sides of
* the slave inverter and the clock-to-Q path is one gate. Each feedback loop is
* closed by a single pMOS (MP4 master, MP8 slave) instead of a full TG.
* CLK_N comes from outside.
.SUBCKT olk_ppi18_dff Q CLK CLK_N D VDD VSS
MN1 m1 CLK_N D VSS sg13_lv_nmos W=0.50u L=0.13u
MP1 m1 CLK D VDD sg13_lv_pmos W=0.74u L=0.13u
MN2 m2 m1 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP2 m2 m1 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN3 m3 m2 VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP3 m3 m2 VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MP4 m1 CLK_N m3 VDD sg13_lv_pmos W=0.30u L=0.13u
MN5 s1 CLK m2 VSS sg13_lv_nmos W=0.50u L=0.13u
MP5 s1 CLK_N m2 VDD sg13_lv_pmos W=0.74u L=0.13u
MN6 Q s1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP6 Q s1 VDD VDD sg13_lv_pmos W=1.06u L=0.13u
MN7 s3 Q VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP7 s3 Q VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MP8 s1 CLK s3 VDD sg13_lv_pmos W=0.30u L=0.13u
MN9 mp m2 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP9 mp m2 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN10 Q CLK mp VSS sg13_lv_nmos W=0.50u L=0.13u
MP10 Q CLK_N mp VDD sg13_lv_pmos W=0.74u L=0.13u
.ENDS
