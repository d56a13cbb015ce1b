* olk_se10_dff: 10-transistor single-edge-triggered flip-flop, rising edge.
* One transmission gate; the other three of the reference become single nMOS:
* MN1 (gate CLK_N) samples D onto the dynamic master node m1 while CLK is low,
* I1 gives m2 = !m1; MN2 (gate CLK, complementary to MN1) passes m2 into the
* slave at the rising edge. The slave loop I2 -> I3 -> TG (MN9/MP9, closed while
* CLK is low) gives both Q and Q_N. CLK_N comes from outside.
.SUBCKT olk_se10_dff Q Q_N CLK CLK_N D VDD VSS
MN1 m1 CLK_N D VSS sg13_lv_nmos W=0.74u L=0.13u
MN3 m2 m1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP3 m2 m1 VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MN2 s1 CLK m2 VSS sg13_lv_nmos W=0.74u L=0.13u
MN4 Q s1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP4 Q s1 VDD VDD sg13_lv_pmos W=1.06u L=0.13u
MN5 Q_N Q VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP5 Q_N Q VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN9 s1 CLK_N Q_N VSS sg13_lv_nmos W=0.30u L=0.13u
MP9 s1 CLK Q_N VDD sg13_lv_pmos W=0.30u L=0.13u
.ENDS
