* pl_pgen_1: one pulse on P for each rising edge of CLK
.SUBCKT pl_pgen_1 CLK P VDD VSS
*.PININFO CLK:I P:O VDD:B VSS:B
* DELAY CHAIN: SEVEN INVERTERS, SO THE LATE COPY IS INVERTED
MN1 delay1 CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP1 delay1 CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MN2 delay2 delay1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP2 delay2 delay1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 delay3 delay2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP3 delay3 delay2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 delay4 delay3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP4 delay4 delay3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN5 delay5 delay4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP5 delay5 delay4 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN6 delay6 delay5 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP6 delay6 delay5 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN7 late_b delay6 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP7 late_b delay6 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* PULSE NAND: LOW WHILE CLK AND THE INVERTED LATE COPY ARE BOTH HIGH
MN8 pulse_b CLK nand_mid VSS sg13_lv_nmos w=0.60u l=0.13u
MN9 nand_mid late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP8 pulse_b CLK VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MP9 pulse_b late_b VDD VDD sg13_lv_pmos w=0.98u l=0.13u
* OUTPUT STAGE: 2, 5 AND 16 FINGERS
MN10 drive_a pulse_b VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MP10 drive_a pulse_b VDD VDD sg13_lv_pmos w=1.96u l=0.13u ng=2
MN11 drive_b drive_a VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=5
MP11 drive_b drive_a VDD VDD sg13_lv_pmos w=4.90u l=0.13u ng=5
MN12 P drive_b VSS VSS sg13_lv_nmos w=9.60u l=0.13u ng=16
MP12 P drive_b VDD VDD sg13_lv_pmos w=15.68u l=0.13u ng=16
.ENDS
