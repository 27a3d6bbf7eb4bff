* maj3_2: majority voter, X = AB + BC + CA, double output drive
.SUBCKT maj3_2 A B C X VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
* MIRROR MAJORITY, PULL-DOWN
MN0 n2 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN1 n2 B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MN2 vote_b C n2 VSS sg13_lv_nmos w=0.50u l=0.13u
MN3 vote_b B n1 VSS sg13_lv_nmos w=0.50u l=0.13u
MN4 n1 A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
* MIRROR MAJORITY, PULL-UP
MP0 p2 A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MP1 p2 B VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MP2 vote_b C p2 VDD sg13_lv_pmos w=0.78u l=0.13u
MP3 vote_b B p1 VDD sg13_lv_pmos w=0.78u l=0.13u
MP4 p1 A VDD VDD sg13_lv_pmos w=0.78u l=0.13u
* OUTPUT INVERTER, TWO FINGERS
MN5 X vote_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN6 X vote_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP5 X vote_b VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MP6 X vote_b VDD VDD sg13_lv_pmos w=0.98u l=0.13u
.ENDS
