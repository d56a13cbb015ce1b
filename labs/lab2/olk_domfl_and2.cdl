* olk_domfl_and2: footless domino AND2 (X = A & B) on the delayed clock CLKD.
* No foot: A and B must be low while CLKD is low (they come from a footed stage that resets
* on CLK); CLKD is CLK delayed so precharge starts only after those inputs have fallen.
.SUBCKT olk_domfl_and2 X A B CLKD VDD VSS
* precharge on the delayed clock
MPC dyn CLKD VDD VDD sg13_lv_pmos W=0.45u L=0.13u
* evaluation stack straight to VSS (footless: one device less in series)
MN1 dyn A n1 VSS sg13_lv_nmos W=0.86u L=0.13u
MN2 n1 B VSS VSS sg13_lv_nmos W=0.86u L=0.13u
* keeper
* keeper: two minimum PMOS in series (L is fixed at 0.13, so stacking is how it gets weaker)
MPK dyn X kp VDD sg13_lv_pmos W=0.30u L=0.13u
MPK2 kp X VDD VDD sg13_lv_pmos W=0.30u L=0.13u
* output inverter, skewed up
MPX X dyn VDD VDD sg13_lv_pmos W=3.18u L=0.13u ng=3
MNX X dyn VSS VSS sg13_lv_nmos W=0.30u L=0.13u
.ENDS
