* olk_tspc_dff: true single-phase-clock flip-flop, rising edge (Yuan-Svensson).
* Stage 1 (p-latch) passes !D to x while CLK is low; stage 2 precharges y
* while CLK is low and evaluates !x at the rising edge; stage 3 gives !y on z
* while CLK is high. y and z are dynamic. An output inverter buffers z to Q.
* 11 transistors, one clock phase.
.SUBCKT olk_tspc_dff Q CLK D VDD VSS
MP1 a D VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MP2 x CLK a VDD sg13_lv_pmos W=0.74u L=0.13u
MN1 x D VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP3 y CLK VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN2 y x b VSS sg13_lv_nmos W=0.74u L=0.13u
MN3 b CLK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP4 z y VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN4 z CLK c VSS sg13_lv_nmos W=0.74u L=0.13u
MN5 c y VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP5 Q z VDD VDD sg13_lv_pmos W=1.06u L=0.13u
MN6 Q z VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS
