* olk_c2mos_latch: C2MOS dynamic latch, transparent while CLK is high.
* Clocked inverter (clock devices next to the output) stores !D on the
* dynamic node x while CLK is low; the output inverter buffers it to Q.
* The local clock inverter makes the cell need only CLK. 8 transistors.
.SUBCKT olk_c2mos_latch Q CLK D VDD VSS
MPC1 clk_n CLK VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MNC1 clk_n CLK VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP1 a D VDD VDD sg13_lv_pmos W=1.06u L=0.13u
MP2 x clk_n a VDD sg13_lv_pmos W=1.06u L=0.13u
MN2 x CLK b VSS sg13_lv_nmos W=0.74u L=0.13u
MN1 b D VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP3 Q x VDD VDD sg13_lv_pmos W=1.06u L=0.13u
MN3 Q x VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS
