* ideal majority voter with hand-known delays
.model pull_up sw vt=0.6 vh=0.05 ron=2k roff=1e12
.model pull_down sw vt=0.6 vh=0.05 ron=1k roff=1e12

* Every pair of inputs has a path of two series switches to each rail, so X rises through
* 4 kohm and falls through 2 kohm whichever input moves.
.subckt maj3_2 A B C X VDD VSS
sab1 VDD ab A VSS pull_up
sab2 ab X B VSS pull_up
sbc1 VDD bc B VSS pull_up
sbc2 bc X C VSS pull_up
sca1 VDD ca C VSS pull_up
sca2 ca X A VSS pull_up
sdab1 X nab VDD A pull_down
sdab2 nab VSS VDD B pull_down
sdbc1 X nbc VDD B pull_down
sdbc2 nbc VSS VDD C pull_down
sdca1 X nca VDD C pull_down
sdca2 nca VSS VDD A pull_down
.ends maj3_2
