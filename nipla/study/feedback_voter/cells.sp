* LATCH COPY: the pl_lat_1 core with the keeper input K brought out
.subckt latch_copy D P K store store_b VDD VSS
* pulse inverter
XMN0 pulse_b P VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP0 pulse_b P VDD VDD sg13_lv_pmos w=0.64u l=0.13u
* data inverter
XMN1 data_b D VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMP1 data_b D VDD VDD sg13_lv_pmos w=0.98u l=0.13u
* pass gate
XMN2 data_b P store VSS sg13_lv_nmos w=0.60u l=0.13u
XMP2 data_b pulse_b store VDD sg13_lv_pmos w=0.98u l=0.13u
* feedback inverter
XMN3 store_b store VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP3 store_b store VDD VDD sg13_lv_pmos w=0.42u l=0.13u
* keeper
XMN4 store pulse_b keep_n VSS sg13_lv_nmos w=0.30u l=0.13u
XMN5 keep_n K VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP4 store K keep_p VDD sg13_lv_pmos w=0.15u l=0.13u
XMP5 keep_p K VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends

* INVERTING MAJORITY: Y = NOT ((A&B) | (B&C) | (A&C))
* With the three stores as inputs, Y has the sense of store_b and of Q.
.subckt inverting_majority A B C Y VDD VSS
* pull-down: three series pairs in parallel
XMN0 Y A down_ab VSS sg13_lv_nmos w=0.42u l=0.13u
XMN1 down_ab B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN2 Y B down_bc VSS sg13_lv_nmos w=0.42u l=0.13u
XMN3 down_bc C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMN4 Y A down_ac VSS sg13_lv_nmos w=0.42u l=0.13u
XMN5 down_ac C VSS VSS sg13_lv_nmos w=0.42u l=0.13u
* pull-up: (A|B) in series with (B|C) and (A|C)
XMP0 up_ab A VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMP1 up_ab B VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMP2 up_bc B up_ab VDD sg13_lv_pmos w=0.64u l=0.13u
XMP3 up_bc C up_ab VDD sg13_lv_pmos w=0.64u l=0.13u
XMP4 Y A up_bc VDD sg13_lv_pmos w=0.64u l=0.13u
XMP5 Y C up_bc VDD sg13_lv_pmos w=0.64u l=0.13u
.ends

* PLAIN LATCH: one copy with its own feedback and the output inverter
.subckt plain_latch D P Q store VDD VSS
Xcopy D P store_b store store_b VDD VSS latch_copy
XMN0 Q store VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMP0 Q store VDD VDD sg13_lv_pmos w=0.98u l=0.13u
.ends

* VOTED LATCH: three copies, one feedback voter each, and the output voter
* The copies' own feedback inverters stay, unused, as in the copy.
.subckt voted_latch D P Q store1 store2 store3 K1 K2 K3 VDD VSS
Xcopy1 D P K1 store1 spare1 VDD VSS latch_copy
Xcopy2 D P K2 store2 spare2 VDD VSS latch_copy
Xcopy3 D P K3 store3 spare3 VDD VSS latch_copy
Xvote1 store1 store2 store3 K1 VDD VSS inverting_majority
Xvote2 store2 store3 store1 K2 VDD VSS inverting_majority
Xvote3 store3 store1 store2 K3 VDD VSS inverting_majority
Xvote_q store1 store2 store3 Q VDD VSS inverting_majority
.ends

* SHARED LATCH: three copies and one voter that gives Q and every keeper input
.subckt shared_latch D P Q store1 store2 store3 VDD VSS
Xcopy1 D P Q store1 spare1 VDD VSS latch_copy
Xcopy2 D P Q store2 spare2 VDD VSS latch_copy
Xcopy3 D P Q store3 spare3 VDD VSS latch_copy
Xvote store1 store2 store3 Q VDD VSS inverting_majority
.ends
