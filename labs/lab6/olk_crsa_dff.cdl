* olk_crsa_dff: 21-transistor charge-recycling sense-amplifier flip-flop, rising edge.
* Master (13T): sense amplifier on the virtual supply vv behind the sleep header
* MP4 (off when SLEEP is high). While CLK is low MP3/MP6 precharge sn/rn,
* MP12/MP13 precharge the inner nodes x/y, and MP5 shorts sn to rn so the
* charge left on one output recycles into the other. At the rising edge the
* footer MN11 lets the inputs MN9 (D) / MN10 (D_N) pull one side down; the
* cross-coupled pair MP1/MP2, MN7/MN8 regenerates and holds it while CLK is high.
* Slave (8T): NAND2 set-reset latch on VDD; its pull-downs are stacked
* (MN16/MN17, MN20/MN21). D_N comes from outside. lv devices only.
.SUBCKT olk_crsa_dff Q Q_N CLK D D_N SLEEP VDD VSS
MP4 vv SLEEP VDD VDD sg13_lv_pmos W=1.06u L=0.13u
MP1 sn rn vv VDD sg13_lv_pmos W=0.50u L=0.13u
MP2 rn sn vv VDD sg13_lv_pmos W=0.50u L=0.13u
MP3 sn CLK vv VDD sg13_lv_pmos W=0.50u L=0.13u
MP6 rn CLK vv VDD sg13_lv_pmos W=0.50u L=0.13u
MP5 sn CLK rn VDD sg13_lv_pmos W=0.50u L=0.13u
MP12 x CLK vv VDD sg13_lv_pmos W=0.30u L=0.13u
MP13 y CLK vv VDD sg13_lv_pmos W=0.30u L=0.13u
MN7 sn rn x VSS sg13_lv_nmos W=0.74u L=0.13u
MN8 rn sn y VSS sg13_lv_nmos W=0.74u L=0.13u
MN9 x D z VSS sg13_lv_nmos W=0.74u L=0.13u
MN10 y D_N z VSS sg13_lv_nmos W=0.74u L=0.13u
MN11 z CLK VSS VSS sg13_lv_nmos W=1.48u L=0.13u
MP14 Q sn VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MP15 Q Q_N VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN16 Q sn k1 VSS sg13_lv_nmos W=0.74u L=0.13u
MN17 k1 Q_N VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP18 Q_N rn VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MP19 Q_N Q VDD VDD sg13_lv_pmos W=0.74u L=0.13u
MN20 Q_N rn k2 VSS sg13_lv_nmos W=0.74u L=0.13u
MN21 k2 Q VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS
