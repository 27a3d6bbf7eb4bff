* pl_phgen4_1: four-phase non-overlap controller one pulse on P1, P2, P3 and P4 in turn for each rising CLK edge
.SUBCKT pl_phgen4_1 CLK P1 P2 P3 P4 R1 R2 R3 R4 VDD VSS
*.PININFO CLK:I P1:O P2:O P3:O P4:O R1:I R2:I R3:I R4:I VDD:B VSS:B
* RETURN INPUTS: WEAK PULL-DOWNS, SO THAT AN OPEN R READS LOW
MNK1 R1 VDD VSS VSS sg13_lv_nmos w=0.15u l=2.00u
MNK2 R2 VDD VSS VSS sg13_lv_nmos w=0.15u l=2.00u
MNK3 R3 VDD VSS VSS sg13_lv_nmos w=0.15u l=2.00u
MNK4 R4 VDD VSS VSS sg13_lv_nmos w=0.15u l=2.00u
* READY: PHASES 2 AND 3 HAVE EACH FIRED SINCE THE PHASE BEFORE, AND LINES 2 AND 3 ARE LOW
* (wrote2, wrote3 high: replicas written; busy3 and busy4 low: P2, P3, R2 and R3 low)
MNY1 ya wrote2 ya_1 VSS sg13_lv_nmos w=0.42u l=0.13u
MNY2 ya_1 wrote3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPY1 ya wrote2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MPY2 ya wrote3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
* CLK EDGE: clk_d is CLK through three inverters; (CLK, clk_d) high for three gate delays after CLK rises
MNE1 clk_d1 CLK VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPE1 clk_d1 CLK VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MNE2 clk_d2 clk_d1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPE2 clk_d2 clk_d1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
MNE3 clk_d clk_d2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPE3 clk_d clk_d2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* REQUEST req_b (low: a CLK edge waits for phase 1): SET BY THE CLK EDGE, CLEARED ONCE THE PHASE 1 REPLICA IS WRITTEN
MNQ1 req_b CLK req_m VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
MNQ2 req_m clk_d VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
MPQ1 req_b late_b1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MNQ3 req_b req req_kn VSS sg13_lv_nmos w=0.15u l=0.50u
MNQ4 req_kn req VSS VSS sg13_lv_nmos w=0.15u l=0.13u
MPQ3 req_b req req_kp VDD sg13_lv_pmos w=0.15u l=0.50u
MPQ4 req_kp req VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MPQ5 VDD req_b VDD VDD sg13_lv_pmos w=0.50u l=0.50u
MNQ5 req req_b VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MPQ6 req req_b VDD VDD sg13_lv_pmos w=1.96u l=0.13u ng=2
* ASK (low: phase 1 may start once P4 and R4 are low): request, ready and the phase 4 replica written
MNW1 ask_b wrote4 ask_m VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MNW2 ask_m req ask_mm VSS sg13_lv_nmos w=2.40u l=0.13u ng=4
MNW3 ask_mm ready VSS VSS sg13_lv_nmos w=2.40u l=0.13u ng=4
MPW1 ask_b req VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MPW2 ask_b ready VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MPW3 ask_b wrote4 VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MNY7 ready ya VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNY8 ready busy3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MNY9 ready busy4 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPY7 ready_m ya VDD VDD sg13_lv_pmos w=1.26u l=0.13u ng=2
MPY8 ready_n busy3 ready_m VDD sg13_lv_pmos w=1.26u l=0.13u ng=2
MPY9 ready busy4 ready_n VDD sg13_lv_pmos w=1.26u l=0.13u ng=2
* PHASE 1 START: NOR OF ask_b, P4 (AS p4_copy) AND R4
MNG10 go1 ask_b VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MNG11 go1 p4_copy VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MNG12 go1 R4 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MPG10 go1_a ask_b VDD VDD sg13_lv_pmos w=15.68u l=0.13u ng=16
MPG11 go1_m p4_copy go1_a VDD sg13_lv_pmos w=15.68u l=0.13u ng=16
MPG12 go1 R4 go1_m VDD sg13_lv_pmos w=15.68u l=0.13u ng=16
* PHASE 2 START: NOR OF P1 AND R1, HIGH ONCE BOTH ENDS OF PHASE 1 HAVE FALLEN
MNG21 go2 P1 VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MNG22 go2 R1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MPG21 go2_m P1 VDD VDD sg13_lv_pmos w=11.76u l=0.13u ng=12
MPG22 go2 R1 go2_m VDD sg13_lv_pmos w=11.76u l=0.13u ng=12
* PHASE 3 START: NOR OF P2 AND R2, HIGH ONCE BOTH ENDS OF PHASE 2 HAVE FALLEN
MNG31 go3 P2 VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MNG32 go3 R2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MPG31 go3_m P2 VDD VDD sg13_lv_pmos w=11.76u l=0.13u ng=12
MPG32 go3 R2 go3_m VDD sg13_lv_pmos w=11.76u l=0.13u ng=12
* PHASE 4 START: NOR OF P3 AND R3, HIGH ONCE BOTH ENDS OF PHASE 3 HAVE FALLEN
MNG41 go4 P3 VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MNG42 go4 R3 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MPG41 go4_m P3 VDD VDD sg13_lv_pmos w=11.76u l=0.13u ng=12
MPG42 go4 R3 go4_m VDD sg13_lv_pmos w=11.76u l=0.13u ng=12
* PHASE 1: REPLICA OF ONE COPY'S WRITE, WRITTEN LOW WHILE go1 IS HIGH, RESET HIGH WHILE IT IS LOW
MN120 rep_data1 go1 VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=3
MN121 rep1 go1 rep_data1 VSS sg13_lv_nmos w=1.40u l=0.13u ng=3
MP120 rep1 go1 VDD VDD sg13_lv_pmos w=1.96u l=0.13u ng=2
MP121 rep1 rep_b1 keep_p1 VDD sg13_lv_pmos w=0.15u l=0.13u
MP122 keep_p1 rep_b1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MN122 rep_b1 rep1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP123 rep_b1 rep1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* PHASE 1: SENSE INVERTER, AS LARGE AS THE COPY'S VOTER INPUTS
MN123 late1 rep1 VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MP124 late1 rep1 VDD VDD sg13_lv_pmos w=1.76u l=0.13u ng=2
* PHASE 1: LATE BUFFER
MN124 late_b1 late1 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=5
MP125 late_b1 late1 VDD VDD sg13_lv_pmos w=7.84u l=0.13u ng=8
* PHASE 1: PULSE NAND, LOW WHILE go1 IS HIGH AND THE REPLICA HAS NOT BEEN WRITTEN
MN1301 pulse_b1 go1 mid1_1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1401 mid1_1 late_b1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1302 pulse_b1 go1 mid1_2 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1402 mid1_2 late_b1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1303 pulse_b1 go1 mid1_3 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1403 mid1_3 late_b1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1304 pulse_b1 go1 mid1_4 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1404 mid1_4 late_b1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1305 pulse_b1 go1 mid1_5 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1405 mid1_5 late_b1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1306 pulse_b1 go1 mid1_6 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1406 mid1_6 late_b1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1307 pulse_b1 go1 mid1_7 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1407 mid1_7 late_b1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1308 pulse_b1 go1 mid1_8 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1408 mid1_8 late_b1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1309 pulse_b1 go1 mid1_9 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1409 mid1_9 late_b1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1310 pulse_b1 go1 mid1_10 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN1410 mid1_10 late_b1 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MP126 pulse_b1 go1 VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MP127 pulse_b1 late_b1 VDD VDD sg13_lv_pmos w=14.70u l=0.13u ng=15
* PHASE 1: OUTPUT INVERTER
MN125 P1 pulse_b1 VSS VSS sg13_lv_nmos w=24.00u l=0.13u ng=40
MP128 P1 pulse_b1 VDD VDD sg13_lv_pmos w=39.20u l=0.13u ng=40
* PHASE 2: REPLICA OF ONE COPY'S WRITE, WRITTEN LOW WHILE go2 IS HIGH, RESET HIGH WHILE IT IS LOW
MN220 rep_data2 go2 VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=3
MN221 rep2 go2 rep_data2 VSS sg13_lv_nmos w=1.40u l=0.13u ng=3
MP220 rep2 go2 VDD VDD sg13_lv_pmos w=1.96u l=0.13u ng=2
MP221 rep2 rep_b2 keep_p2 VDD sg13_lv_pmos w=0.15u l=0.13u
MP222 keep_p2 rep_b2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MN222 rep_b2 rep2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP223 rep_b2 rep2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* PHASE 2: SENSE INVERTER, AS LARGE AS THE COPY'S VOTER INPUTS
MN223 late2 rep2 VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MP224 late2 rep2 VDD VDD sg13_lv_pmos w=1.76u l=0.13u ng=2
* PHASE 2: LATE BUFFER
MN224 late_b2 late2 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=5
MP225 late_b2 late2 VDD VDD sg13_lv_pmos w=7.84u l=0.13u ng=8
* PHASE 2: PULSE NAND, LOW WHILE go2 IS HIGH AND THE REPLICA HAS NOT BEEN WRITTEN
MN2301 pulse_b2 go2 mid2_1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2401 mid2_1 late_b2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2302 pulse_b2 go2 mid2_2 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2402 mid2_2 late_b2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2303 pulse_b2 go2 mid2_3 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2403 mid2_3 late_b2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2304 pulse_b2 go2 mid2_4 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2404 mid2_4 late_b2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2305 pulse_b2 go2 mid2_5 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2405 mid2_5 late_b2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2306 pulse_b2 go2 mid2_6 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2406 mid2_6 late_b2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2307 pulse_b2 go2 mid2_7 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2407 mid2_7 late_b2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2308 pulse_b2 go2 mid2_8 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2408 mid2_8 late_b2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2309 pulse_b2 go2 mid2_9 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2409 mid2_9 late_b2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2310 pulse_b2 go2 mid2_10 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN2410 mid2_10 late_b2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MP226 pulse_b2 go2 VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MP227 pulse_b2 late_b2 VDD VDD sg13_lv_pmos w=14.70u l=0.13u ng=15
* PHASE 2: OUTPUT INVERTER
MN225 P2 pulse_b2 VSS VSS sg13_lv_nmos w=24.00u l=0.13u ng=40
MP228 P2 pulse_b2 VDD VDD sg13_lv_pmos w=39.20u l=0.13u ng=40
* PHASE 3: REPLICA OF ONE COPY'S WRITE, WRITTEN LOW WHILE go3 IS HIGH, RESET HIGH WHILE IT IS LOW
MN320 rep_data3 go3 VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=3
MN321 rep3 go3 rep_data3 VSS sg13_lv_nmos w=1.40u l=0.13u ng=3
MP320 rep3 go3 VDD VDD sg13_lv_pmos w=1.96u l=0.13u ng=2
MP321 rep3 rep_b3 keep_p3 VDD sg13_lv_pmos w=0.15u l=0.13u
MP322 keep_p3 rep_b3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MN322 rep_b3 rep3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP323 rep_b3 rep3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* PHASE 3: SENSE INVERTER, AS LARGE AS THE COPY'S VOTER INPUTS
MN323 late3 rep3 VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MP324 late3 rep3 VDD VDD sg13_lv_pmos w=1.76u l=0.13u ng=2
* PHASE 3: LATE BUFFER
MN324 late_b3 late3 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=5
MP325 late_b3 late3 VDD VDD sg13_lv_pmos w=7.84u l=0.13u ng=8
* PHASE 3: PULSE NAND, LOW WHILE go3 IS HIGH AND THE REPLICA HAS NOT BEEN WRITTEN
MN3301 pulse_b3 go3 mid3_1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3401 mid3_1 late_b3 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3302 pulse_b3 go3 mid3_2 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3402 mid3_2 late_b3 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3303 pulse_b3 go3 mid3_3 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3403 mid3_3 late_b3 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3304 pulse_b3 go3 mid3_4 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3404 mid3_4 late_b3 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3305 pulse_b3 go3 mid3_5 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3405 mid3_5 late_b3 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3306 pulse_b3 go3 mid3_6 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3406 mid3_6 late_b3 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3307 pulse_b3 go3 mid3_7 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3407 mid3_7 late_b3 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3308 pulse_b3 go3 mid3_8 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3408 mid3_8 late_b3 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3309 pulse_b3 go3 mid3_9 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3409 mid3_9 late_b3 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3310 pulse_b3 go3 mid3_10 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN3410 mid3_10 late_b3 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MP326 pulse_b3 go3 VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MP327 pulse_b3 late_b3 VDD VDD sg13_lv_pmos w=14.70u l=0.13u ng=15
* PHASE 3: OUTPUT INVERTER
MN325 P3 pulse_b3 VSS VSS sg13_lv_nmos w=24.00u l=0.13u ng=40
MP328 P3 pulse_b3 VDD VDD sg13_lv_pmos w=39.20u l=0.13u ng=40
* PHASE 4: REPLICA OF ONE COPY'S WRITE, WRITTEN LOW WHILE go4 IS HIGH, RESET HIGH WHILE IT IS LOW
MN420 rep_data4 go4 VSS VSS sg13_lv_nmos w=1.40u l=0.13u ng=3
MN421 rep4 go4 rep_data4 VSS sg13_lv_nmos w=1.40u l=0.13u ng=3
MP420 rep4 go4 VDD VDD sg13_lv_pmos w=1.96u l=0.13u ng=2
MP421 rep4 rep_b4 keep_p4 VDD sg13_lv_pmos w=0.15u l=0.13u
MP422 keep_p4 rep_b4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
MN422 rep_b4 rep4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP423 rep_b4 rep4 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* PHASE 4: SENSE INVERTER, AS LARGE AS THE COPY'S VOTER INPUTS
MN423 late4 rep4 VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MP424 late4 rep4 VDD VDD sg13_lv_pmos w=1.76u l=0.13u ng=2
* PHASE 4: LATE BUFFER
MN424 late_b4 late4 VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=5
MP425 late_b4 late4 VDD VDD sg13_lv_pmos w=7.84u l=0.13u ng=8
* PHASE 4: PULSE NAND, LOW WHILE go4 IS HIGH AND THE REPLICA HAS NOT BEEN WRITTEN
MN4301 pulse_b4 go4 mid4_1 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4401 mid4_1 late_b4 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4302 pulse_b4 go4 mid4_2 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4402 mid4_2 late_b4 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4303 pulse_b4 go4 mid4_3 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4403 mid4_3 late_b4 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4304 pulse_b4 go4 mid4_4 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4404 mid4_4 late_b4 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4305 pulse_b4 go4 mid4_5 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4405 mid4_5 late_b4 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4306 pulse_b4 go4 mid4_6 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4406 mid4_6 late_b4 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4307 pulse_b4 go4 mid4_7 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4407 mid4_7 late_b4 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4308 pulse_b4 go4 mid4_8 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4408 mid4_8 late_b4 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4309 pulse_b4 go4 mid4_9 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4409 mid4_9 late_b4 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4310 pulse_b4 go4 mid4_10 VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MN4410 mid4_10 late_b4 VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2
MP426 pulse_b4 go4 VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MP427 pulse_b4 late_b4 VDD VDD sg13_lv_pmos w=14.70u l=0.13u ng=15
* PHASE 4: OUTPUT INVERTER
MN425 P4 pulse_b4 VSS VSS sg13_lv_nmos w=24.00u l=0.13u ng=40
MP428 P4 pulse_b4 VDD VDD sg13_lv_pmos w=39.20u l=0.13u ng=40
* TAPS FOR THE LONG WIRES TO THE CONTROL LOGIC, SO THAT THE WIRES LOAD NO NET OF A PULSE
* wrote2 to wrote4 high once a replica is written; busy3 and busy4 high while a line is not done;
* p4_copy is P4 taken ahead of the output inverter
MNT2 wrote2 late_b2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPT2 wrote2 late_b2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNT3 wrote3 late_b3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPT3 wrote3 late_b3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNT4 wrote4 late_b4 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MPT4 wrote4 late_b4 VDD VDD sg13_lv_pmos w=0.98u l=0.13u
MNU3 busy3 go3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPU3 busy3 go3 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNU4 busy4 go4 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPU4 busy4 go4 VDD VDD sg13_lv_pmos w=0.64u l=0.13u
MNV4 p4_copy pulse_b4 VSS VSS sg13_lv_nmos w=1.80u l=0.13u ng=3
MPV4 p4_copy pulse_b4 VDD VDD sg13_lv_pmos w=2.94u l=0.13u ng=3
.ENDS
