* pl_pgen_1: one pulse on P for each rising edge of CLK
.SUBCKT pl_pgen_1 CLK P VDD VSS
*.PININFO CLK:I P:O VDD:B VSS:B
* INPUT INVERTER
MN0 clk_b CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 clk_b CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* CLOCK BUFFER, THREE FINGERS
MN1 clk_buf clk_b VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MP1 clk_buf clk_b VDD VDD sg13_lv_pmos w=2.94u l=0.13u ng=3
* DELAY CHAIN: FIVE INVERTERS
MN2 delay1 clk_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP2 delay1 clk_b VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN3 delay2 delay1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP3 delay2 delay1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN4 delay3 delay2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP4 delay3 delay2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN5 delay4 delay3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP5 delay4 delay3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN6 delay5 delay4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP6 delay5 delay4 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* LATE BUFFER, THREE FINGERS: THE INVERTED DELAYED COPY
MN7 late_b delay5 VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MP7 late_b delay5 VDD VDD sg13_lv_pmos w=2.94u l=0.13u ng=3
* PULSE NAND: LOW WHILE CLK AND THE INVERTED LATE COPY ARE BOTH HIGH
* six series pairs, each with its own middle node, and six pMOS fingers a side
MN81 pulse_b clk_buf nand_mid1 VSS sg13_lv_nmos w=0.60u l=0.13u
MN91 nand_mid1 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN82 pulse_b clk_buf nand_mid2 VSS sg13_lv_nmos w=0.60u l=0.13u
MN92 nand_mid2 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN83 pulse_b clk_buf nand_mid3 VSS sg13_lv_nmos w=0.60u l=0.13u
MN93 nand_mid3 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN84 pulse_b clk_buf nand_mid4 VSS sg13_lv_nmos w=0.60u l=0.13u
MN94 nand_mid4 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN85 pulse_b clk_buf nand_mid5 VSS sg13_lv_nmos w=0.60u l=0.13u
MN95 nand_mid5 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN86 pulse_b clk_buf nand_mid6 VSS sg13_lv_nmos w=0.60u l=0.13u
MN96 nand_mid6 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP8 pulse_b clk_buf VDD VDD sg13_lv_pmos w=5.88u l=0.13u ng=6
MP9 pulse_b late_b VDD VDD sg13_lv_pmos w=5.88u l=0.13u ng=6
* OUTPUT INVERTER, 20 FINGERS
MN10 P pulse_b VSS VSS sg13_lv_nmos w=12.00u l=0.13u ng=20
MP10 P pulse_b VDD VDD sg13_lv_pmos w=19.60u l=0.13u ng=20
.ENDS
