* olk_dr_mux2: dual-rail footed domino MUX2: X = S ? A1 : A0, X_N = its complement.
* Inputs are dual-rail (one of each pair rises in evaluate).
.SUBCKT olk_dr_mux2 X X_N A0 A0_N A1 A1_N S S_N CLK VDD VSS
* precharge both rails
MPC1 dyn CLK VDD VDD sg13_lv_pmos W=0.60u L=0.13u
MPC2 dyn_n CLK VDD VDD sg13_lv_pmos W=0.60u L=0.13u
* shared evaluation trees: dyn falls for X=1, dyn_n falls for X=0
MN1 dyn A0 ns0 VSS sg13_lv_nmos W=0.90u L=0.13u
MN2 dyn A1 ns1 VSS sg13_lv_nmos W=0.90u L=0.13u
MN3 dyn_n A0_N ns0 VSS sg13_lv_nmos W=0.90u L=0.13u
MN4 dyn_n A1_N ns1 VSS sg13_lv_nmos W=0.90u L=0.13u
MN5 ns0 S_N foot VSS sg13_lv_nmos W=0.90u L=0.13u
MN6 ns1 S foot VSS sg13_lv_nmos W=0.90u L=0.13u
* shared foot
MNF foot CLK VSS VSS sg13_lv_nmos W=0.90u L=0.13u
* keepers
MPK1 dyn X VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MPK2 dyn_n X_N VDD VDD sg13_lv_pmos W=0.30u L=0.13u
* output inverters, skewed up
MPX1 X dyn VDD VDD sg13_lv_pmos W=2.12u L=0.13u ng=2
MNX1 X dyn VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MPX2 X_N dyn_n VDD VDD sg13_lv_pmos W=2.12u L=0.13u ng=2
MNX2 X_N dyn_n VSS VSS sg13_lv_nmos W=0.60u L=0.13u
.ENDS
