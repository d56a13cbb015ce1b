* olk_dom_and3_k: footed domino X = A & B & C, with keeper.
* CLK low precharges dyn (X low); CLK high evaluates. Internal nets lowercase.
.SUBCKT olk_dom_and3_k X A B C CLK VDD VSS
* precharge: CLK low pulls dyn to VDD
MPC dyn CLK VDD VDD sg13_lv_pmos W=0.45u L=0.13u
* evaluation network (inputs monotonic rising while CLK high)
MN1 dyn A n1 VSS sg13_lv_nmos W=0.90u L=0.13u
MN2 n1 B n2 VSS sg13_lv_nmos W=0.90u L=0.13u
MN3 n2 C foot VSS sg13_lv_nmos W=0.90u L=0.13u
* foot: no path to VSS while precharging
MNF foot CLK VSS VSS sg13_lv_nmos W=0.90u L=0.13u
* keeper: weak, restores dyn against leakage and noise while X is low
* keeper: two minimum PMOS in series (L is fixed at 0.13, so stacking is how it gets weaker)
MPK dyn X kp VDD sg13_lv_pmos W=0.30u L=0.13u
MPK2 kp X VDD VDD sg13_lv_pmos W=0.30u L=0.13u
* output inverter, skewed up: X rising is the evaluate edge
MPX X dyn VDD VDD sg13_lv_pmos W=2.12u L=0.13u ng=2
MNX X dyn VSS VSS sg13_lv_nmos W=0.45u L=0.13u
.ENDS
