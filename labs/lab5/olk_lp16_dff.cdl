* olk_lp16_dff: 16-transistor low-power master-slave flip-flop, rising edge.
* Same count as the reference, but each feedback is a clocked inverter with its
* clock devices next to the stored node: the loop is opened at the storage node
* itself, so the input gate never fights a driven feedback (no short-circuit
* current through the feedback while writing). CLK_N comes from outside.
.SUBCKT olk_lp16_dff Q CLK CLK_N D VDD VSS
MN1 m1 CLK_N D VSS sg13_lv_nmos W=0.50u L=0.13u
MP1 m1 CLK D VDD sg13_lv_pmos W=0.74u L=0.13u
MN2 m2 m1 VSS VSS sg13_lv_nmos W=0.50u L=0.13u
MP2 m2 m1 VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MP3 ma m2 VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MP4 m1 CLK_N ma VDD sg13_lv_pmos W=0.30u L=0.13u
MN4 m1 CLK mb VSS sg13_lv_nmos W=0.30u L=0.13u
MN3 mb m2 VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MN5 s1 CLK m2 VSS sg13_lv_nmos W=0.50u L=0.13u
MP5 s1 CLK_N m2 VDD sg13_lv_pmos W=0.74u L=0.13u
MN6 Q s1 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP6 Q s1 VDD VDD sg13_lv_pmos W=1.06u L=0.13u
MP7 sa Q VDD VDD sg13_lv_pmos W=0.30u L=0.13u
MP8 s1 CLK sa VDD sg13_lv_pmos W=0.30u L=0.13u
MN8 s1 CLK_N sb VSS sg13_lv_nmos W=0.30u L=0.13u
MN7 sb Q VSS VSS sg13_lv_nmos W=0.30u L=0.13u
.ENDS
