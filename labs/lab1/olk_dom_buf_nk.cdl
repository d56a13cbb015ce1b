* olk_dom_buf_nk: footed domino X = A, without keeper.
* CLK low precharges dyn (X low); CLK high evaluates. Internal nets lowercase.
.SUBCKT olk_dom_buf_nk X A CLK VDD VSS
* precharge: CLK low pulls dyn to VDD
MPC dyn CLK VDD VDD sg13_lv_pmos W=0.45u L=0.13u
* evaluation network (inputs monotonic rising while CLK high)
MN1 dyn A foot VSS sg13_lv_nmos W=0.90u L=0.13u
* foot: no path to VSS while precharging
MNF foot CLK VSS VSS sg13_lv_nmos W=1.80u L=0.13u ng=2
* output inverter, skewed up: X rising is the evaluate edge
MPX X dyn VDD VDD sg13_lv_pmos W=3.18u L=0.13u ng=3
MNX X dyn VSS VSS sg13_lv_nmos W=0.45u L=0.13u
.ENDS
