* pl_lat_2: pulsed latch, transparent while P is high, double output drive
.SUBCKT pl_lat_2 D P Q VDD VSS
*.PININFO D:I P:I Q:O VDD:B VSS:B
* PULSE INVERTER
MN0 pulse_b P VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 pulse_b P VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* DATA INVERTER
MN1 data_b D VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP1 data_b D VDD VDD sg13_lv_pmos w=0.98u l=0.13u
* PASS GATE
MN2 data_b P store VSS sg13_lv_nmos w=0.60u l=0.13u
MP2 data_b pulse_b store VDD sg13_lv_pmos w=0.98u l=0.13u
* FEEDBACK INVERTER
MN3 store_b store VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP3 store_b store VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* KEEPER: the pull-down is off while P is high, so a written 1 meets no fight
MN4 store pulse_b keep_n VSS sg13_lv_nmos w=0.30u l=0.13u
MN5 keep_n store_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP4 store store_b keep_p VDD sg13_lv_pmos w=0.15u l=0.13u
MP5 keep_p store_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* OUTPUT INVERTER, TWO FINGERS
MN6 Q store VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN7 Q store VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP6 Q store VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MP7 Q store VDD VDD sg13_lv_pmos w=0.98u l=0.13u
.ENDS
