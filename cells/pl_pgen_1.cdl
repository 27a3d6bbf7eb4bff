* pl_pgen_1: one pulse on P for each rising edge of CLK, ended by a replica of one copy's write
.SUBCKT pl_pgen_1 CLK P VDD VSS
*.PININFO CLK:I P:O VDD:B VSS:B
* INPUT INVERTER
MN0 clk_b CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP0 clk_b CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* CLOCK BUFFER, THREE FINGERS
MN1 clk_buf clk_b VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MP1 clk_buf clk_b VDD VDD sg13_lv_pmos w=2.94u l=0.13u ng=3
* REPLICA: WRITTEN LOW WHILE CLK IS HIGH, RESET HIGH WHILE CLK IS LOW
* The storage node, keeper and feedback inverter are those of one tplat_1 copy, and the two load
* gates stand for its voter inputs. The quarter-width pass device sets the pulse width.
MN2 rep_data CLK VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN3 rep CLK rep_data VSS sg13_lv_nmos w=0.15u l=0.13u
MP2 rep CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MP3 rep rep_b keep_p VDD sg13_lv_pmos w=0.15u l=0.13u
MP4 keep_p rep_b VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MN4 rep_b rep VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP5 rep_b rep VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MN5 VSS rep VSS VSS sg13_lv_nmos w=1.13u l=0.13u
MP6 VDD rep VDD VDD sg13_lv_pmos w=1.76u l=0.13u
* LATE BUFFER, THREE FINGERS
MN6 late_b rep_b VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MP7 late_b rep_b VDD VDD sg13_lv_pmos w=2.94u l=0.13u ng=3
* PULSE NAND: LOW WHILE CLK IS HIGH AND THE REPLICA HAS NOT BEEN WRITTEN
* ten series pairs, each with its own middle node, and ten pMOS fingers a side
MN701 pulse_b clk_buf nand_mid1 VSS sg13_lv_nmos w=0.60u l=0.13u
MN801 nand_mid1 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN702 pulse_b clk_buf nand_mid2 VSS sg13_lv_nmos w=0.60u l=0.13u
MN802 nand_mid2 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN703 pulse_b clk_buf nand_mid3 VSS sg13_lv_nmos w=0.60u l=0.13u
MN803 nand_mid3 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN704 pulse_b clk_buf nand_mid4 VSS sg13_lv_nmos w=0.60u l=0.13u
MN804 nand_mid4 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN705 pulse_b clk_buf nand_mid5 VSS sg13_lv_nmos w=0.60u l=0.13u
MN805 nand_mid5 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN706 pulse_b clk_buf nand_mid6 VSS sg13_lv_nmos w=0.60u l=0.13u
MN806 nand_mid6 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN707 pulse_b clk_buf nand_mid7 VSS sg13_lv_nmos w=0.60u l=0.13u
MN807 nand_mid7 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN708 pulse_b clk_buf nand_mid8 VSS sg13_lv_nmos w=0.60u l=0.13u
MN808 nand_mid8 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN709 pulse_b clk_buf nand_mid9 VSS sg13_lv_nmos w=0.60u l=0.13u
MN809 nand_mid9 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MN710 pulse_b clk_buf nand_mid10 VSS sg13_lv_nmos w=0.60u l=0.13u
MN810 nand_mid10 late_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MP8 pulse_b clk_buf VDD VDD sg13_lv_pmos w=9.80u l=0.13u ng=10
MP9 pulse_b late_b VDD VDD sg13_lv_pmos w=9.80u l=0.13u ng=10
* OUTPUT INVERTER, 32 FINGERS
MN9 P pulse_b VSS VSS sg13_lv_nmos w=19.20u l=0.13u ng=32
MP10 P pulse_b VDD VDD sg13_lv_pmos w=31.36u l=0.13u ng=32
.ENDS
