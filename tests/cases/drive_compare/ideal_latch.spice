* ideal pulsed latch with hand-known delays and supply energy
.model pull_up sw vt=0.6 vh=0.05 ron=2k roff=1e12
.model pull_down sw vt=0.6 vh=0.05 ron=1k roff=1e12

* Q follows D through two series switches while P is high and keeps its level on the load
* alone while P is low. Q rises through 4 kohm and falls through 2 kohm. The inverted enable
* charges 2 fF from VDD at every closing edge, and the enable pin is 3 fF.
.subckt pl_lat_2 D P Q VDD VSS
sinvup VDD pulse_b VDD P pull_up
sinvdown pulse_b VSS P VSS pull_up
cinv pulse_b VSS 2f
cpin P VSS 3f
supenable VDD up P VSS pull_up
supdata up Q D VSS pull_up
sdownenable Q down P VSS pull_down
sdowndata down VSS VDD D pull_down
.ends pl_lat_2
