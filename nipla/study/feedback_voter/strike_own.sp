Strike on one feedback voter of tplatv_1 with a voter per copy

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include cells.sp
.temp 25

* PARAMETERS
* held is the value of Q kept through the strike
.param vdd=1.2 held=0
.param charge=50f rise=5p fall=50p strike=3n
.param peak={charge/(fall-rise)} sign={1-2*held}

* SUPPLY AND INPUTS
VDD VDD 0 {vdd}
VSS VSS 0 0
* first write to held, then D opposite from 2 ns
Vdin din 0 PWL(0 {vdd*(1-held)} 2n {vdd*(1-held)} 2.05n {vdd*held})
Xdrive D din VDD VSS sg13g2_inv_1
VP P 0 PWL(0 0 0.2n 0 0.35n {vdd} 1.2n {vdd} 1.35n 0)

* LATCH
Xlatch D P Q store1 store2 store3 K1 K2 K3 VDD VSS voted_latch

* STRIKE: towards the wrong value of the first feedback voter
Iinj 0 hit EXP(0 {sign*peak} {strike} {rise} {strike} {fall})
Vinj hit K1 0

* MEASURES
.meas tran charge_injected integ i(Vinj) from=2.9n to=5n
.meas tran store1_end find v(store1) at=8n
.meas tran store2_end find v(store2) at=8n
.meas tran store3_end find v(store3) at=8n
.meas tran q_end find v(Q) at=8n
.meas tran k1_end find v(K1) at=8n
.meas tran store1_low min v(store1) from=3n to=8n
.meas tran store1_high max v(store1) from=3n to=8n
.meas tran q_low min v(Q) from=3n to=8n
.meas tran q_high max v(Q) from=3n to=8n

.control
set num_threads=1
set rndseed=1
tran 1p 8n 0 2p
quit
.endc
.end
