* ideal cells with hand-known delay, energy and capacitance
.model closed_low sw vt=0.6 vh=0.05 ron=100 roff=1e12

* inverter of two switches into a 10 fF load on its own output
.subckt ideal_inv A Y VDD VSS
sup VDD Y VDD A closed_low
sdown Y VSS A VSS closed_low
cload Y VSS 10f
.ends ideal_inv

* 10 kohm and 10 fF, so RC = 100 ps
.subckt ideal_rc A Y VDD VSS
rseries A Y 10k
cshunt Y VSS 10f
.ends ideal_rc

* 5 fF on the input pin
.subckt ideal_pin A Y VDD VSS
cpin A VSS 5f
rtie Y VSS 1k
.ends ideal_pin
