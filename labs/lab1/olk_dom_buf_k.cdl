* olk_dom_buf_k: footed domino X = A, with keeper.
* CLK low precharges dyn (X low); CLK high evaluates. Internal nets lowercase.
.SUBCKT olk_dom_buf_k X A CLK VDD VSS
* precharge: CLK low pulls dyn to VDD
MPC dyn CLK VDD VDD sg13_lv_pmos W=0.45u L=0.13u
* evaluation network (inputs monotonic rising while CLK high)
MN1 dyn A foot VSS sg13_lv_nmos W=0.90u L=0.13u
* foot: no path to VSS while precharging
MNF foot CLK VSS VSS sg13_lv_nmos W=2.70u L=0.13u ng=3
* keeper: weak, restores dyn against leakage and noise while X is low
* keeper: two minimum PMOS in series (L is fixed at 0.13, so stacking is how it gets weaker)
MPK dyn X kp VDD sg13_lv_pmos W=0.30u L=0.13u
MPK2 kp X VDD VDD sg13_lv_pmos W=0.30u L=0.13u
* output inverter, skewed up: X rising is the evaluate edge
MPX X dyn VDD VDD sg13_lv_pmos W=3.18u L=0.13u ng=3
MNX X dyn VSS VSS sg13_lv_nmos W=0.45u L=0.13u
.ENDS
