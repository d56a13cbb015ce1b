.SUBCKT bad X A CLK VDD VSS
MP1 dyn CLK VDD VDD sg13_lv_pmos W=0.50u L=0.13u
MN1 dyn A n1 VSS sg13_lv_nmos W=0.90u L=0.13u
MN2 n1 CLK VSS VSS sg13_lv_nmos W=0.90u L=0.13u
MP2 X dyn VDD VSS sg13_lv_pmos W=1.06u L=0.13u
MN3 X dyn VSS VSS sg13_lv_nmos W=0.50u L=0.13u
.ENDS
