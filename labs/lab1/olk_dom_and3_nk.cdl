* olk_dom_and3_nk: footed domino X = A & B & C, without keeper.
* CLK low precharges dyn (X low); CLK high evaluates. Internal nets lowercase.
.SUBCKT olk_dom_and3_nk X A B C CLK VDD VSS
* precharge: CLK low pulls dyn to VDD
MPC dyn CLK VDD VDD sg13_lv_pmos W=0.60u L=0.13u
* evaluation network (inputs monotonic rising while CLK high)
MN1 dyn A n1 VSS sg13_lv_nmos W=0.90u L=0.13u
MN2 n1 B n2 VSS sg13_lv_nmos W=0.90u L=0.13u
MN3 n2 C foot VSS sg13_lv_nmos W=0.90u L=0.13u
* foot: no path to VSS while precharging
MNF foot CLK VSS VSS sg13_lv_nmos W=0.90u L=0.13u
* output inverter, skewed up: X rising is the evaluate edge
MPX X dyn VDD VDD sg13_lv_pmos W=2.12u L=0.13u ng=2
MNX X dyn VSS VSS sg13_lv_nmos W=0.60u L=0.13u
.ENDS
