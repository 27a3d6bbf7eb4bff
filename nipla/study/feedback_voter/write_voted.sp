Write pulse into tplatv_1 with a feedback voter per copy

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include cells.sp
.temp 25

* PARAMETERS
* value is written into Q by a P pulse of width 50 % to 50 %
.param vdd=1.2 value=0 width=300p
.param edge=150p start=3n
.func trapezoid(t, rise_mid, fall_mid) {max(0, min(1, min((t-rise_mid)/edge+0.5, (fall_mid-t)/edge+0.5)))}

* SUPPLY AND INPUTS
VDD VDD 0 {vdd}
VSS VSS 0 0
* D opposite to value for the first write, value from 2 ns
Vdin din 0 PWL(0 {vdd*value} 2n {vdd*value} 2.05n {vdd*(1-value)})
Xdrive D din VDD VSS sg13g2_inv_1
BP P 0 V={vdd*max(trapezoid(time, 0.3n, 1.3n), trapezoid(time, start, start+width))}

* LATCH
Xlatch D P Q store1 store2 store3 K1 K2 K3 VDD VSS voted_latch

* MEASURES
.meas tran width_p trig v(P) val={vdd/2} rise=2 targ v(P) val={vdd/2} fall=2
.meas tran store1_end find v(store1) at=7n
.meas tran store2_end find v(store2) at=7n
.meas tran store3_end find v(store3) at=7n
.meas tran q_end find v(Q) at=7n

.control
set num_threads=1
set rndseed=1
tran 1p 7n 0 2p
quit
.endc
.end
