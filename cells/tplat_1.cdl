* tplat_1: three pulsed-latch copies and an inverting majority voter on their storage nodes
.SUBCKT tplat_1 D P Q VDD VSS
*.PININFO D:I P:I Q:O VDD:B VSS:B
* COPY A: PULSE INVERTER
MNA0 pulse_ba P VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPA0 pulse_ba P VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* COPY A: DATA INVERTER
MNA1 data_ba D VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MPA1 data_ba D VDD VDD sg13_lv_pmos w=0.98u l=0.13u
* COPY A: PASS GATE
MNA2 data_ba P qa VSS sg13_lv_nmos w=0.60u l=0.13u
MPA2 data_ba pulse_ba qa VDD sg13_lv_pmos w=0.98u l=0.13u
* COPY A: FEEDBACK INVERTER
MNA3 store_ba qa VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPA3 store_ba qa VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* COPY A: KEEPER
MNA4 qa pulse_ba keep_na VSS sg13_lv_nmos w=0.30u l=0.13u
MNA5 keep_na store_ba VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPA4 qa store_ba keep_pa VDD sg13_lv_pmos w=0.15u l=0.13u
MPA5 keep_pa store_ba VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* COPY B: PULSE INVERTER
MNB0 pulse_bb P VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPB0 pulse_bb P VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* COPY B: DATA INVERTER
MNB1 data_bb D VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MPB1 data_bb D VDD VDD sg13_lv_pmos w=0.98u l=0.13u
* COPY B: PASS GATE
MNB2 data_bb P qb VSS sg13_lv_nmos w=0.60u l=0.13u
MPB2 data_bb pulse_bb qb VDD sg13_lv_pmos w=0.98u l=0.13u
* COPY B: FEEDBACK INVERTER
MNB3 store_bb qb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPB3 store_bb qb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* COPY B: KEEPER
MNB4 qb pulse_bb keep_nb VSS sg13_lv_nmos w=0.30u l=0.13u
MNB5 keep_nb store_bb VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPB4 qb store_bb keep_pb VDD sg13_lv_pmos w=0.15u l=0.13u
MPB5 keep_pb store_bb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* COPY C: PULSE INVERTER
MNC0 pulse_bc P VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MPC0 pulse_bc P VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* COPY C: DATA INVERTER
MNC1 data_bc D VSS VSS sg13_lv_nmos w=0.60u l=0.13u
MPC1 data_bc D VDD VDD sg13_lv_pmos w=0.98u l=0.13u
* COPY C: PASS GATE
MNC2 data_bc P qc VSS sg13_lv_nmos w=0.60u l=0.13u
MPC2 data_bc pulse_bc qc VDD sg13_lv_pmos w=0.98u l=0.13u
* COPY C: FEEDBACK INVERTER
MNC3 store_bc qc VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPC3 store_bc qc VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* COPY C: KEEPER
MNC4 qc pulse_bc keep_nc VSS sg13_lv_nmos w=0.30u l=0.13u
MNC5 keep_nc store_bc VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPC4 qc store_bc keep_pc VDD sg13_lv_pmos w=0.15u l=0.13u
MPC5 keep_pc store_bc VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* VOTER: Q = not maj(qa, qb, qc), so Q follows D
MNV0 vote_n2 qa VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MNV1 vote_n2 qc VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MNV2 Q qb vote_n2 VSS sg13_lv_nmos w=0.50u l=0.13u
MNV3 Q qc vote_n1 VSS sg13_lv_nmos w=0.50u l=0.13u
MNV4 vote_n1 qa VSS VSS sg13_lv_nmos w=0.50u l=0.13u
MPV0 vote_p2 qa VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MPV1 vote_p2 qc VDD VDD sg13_lv_pmos w=0.78u l=0.13u
MPV2 Q qb vote_p2 VDD sg13_lv_pmos w=0.78u l=0.13u
MPV3 Q qc vote_p1 VDD sg13_lv_pmos w=0.78u l=0.13u
MPV4 vote_p1 qa VDD VDD sg13_lv_pmos w=0.78u l=0.13u
.ENDS
