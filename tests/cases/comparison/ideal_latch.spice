* ideal pulsed latch with hand-known supply energy per enable pulse
.model closed_high sw vt=0.6 vh=0.05 ron=2k roff=1e12

* Q follows D through two series switches while P is high and keeps its level on the load
* alone while P is low. The inverted enable charges 2 fF from VDD at every closing edge, and
* the enable pin is 3 fF.
.subckt pl_lat_1 D P Q VDD VSS
sinvup VDD pulse_b VDD P closed_high
sinvdown pulse_b VSS P VSS closed_high
cinv pulse_b VSS 2f
cpin P VSS 3f
supenable VDD up P VSS closed_high
supdata up Q D VSS closed_high
sdownenable Q down P VSS closed_high
sdowndata down VSS VDD D closed_high
.ends pl_lat_1
