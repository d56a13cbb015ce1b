* olk_se10_dff: 10-transistor single-edge-triggered flip-flop, rising edge.
* One transmission gate (MN1/MP1) samples D onto m1 while CLK is low; I1 makes
* m2 = !m1. At the rising edge the complementary-clocked nMOS pass devices
* MN3/MN4 write m1/m2 differentially into the cross-coupled pair Q/Q_N,
* which is the slave latch and gives both Q and Q_N. CLK_N comes from outside.
.SUBCKT olk_se10_dff Q Q_N CLK CLK_N D VDD VSS
MN1 m1 CLK_N D VSS sg13_lv_nmos W=0.50u L=0.13u
MP1 m1 CLK D VDD sg13_lv_pmos W=0.74u L=0.13u
MN2 m2 m1 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP2 m2 m1 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN3 Q CLK m1 VSS sg13_lv_nmos W=0.74u L=0.13u
MN4 Q_N CLK m2 VSS sg13_lv_nmos W=0.74u L=0.13u
MN5 Q Q_N VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP5 Q Q_N VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN6 Q_N Q VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP6 Q_N Q VDD VDD sg13_lv_pmos W=0.30u L=0.13u
.ENDS
