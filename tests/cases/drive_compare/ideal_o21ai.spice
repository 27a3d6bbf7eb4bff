* ideal OR-AND-invert, Y = !((A1 | A2) & B1), with the port order of the extracted kit cell
.model o21ai_up sw vt=0.6 vh=0.05 ron=2k roff=1e12
.model o21ai_down sw vt=0.6 vh=0.05 ron=1k roff=1e12

.subckt sg13g2_o21ai_1 Y A1 A2 B1 VDD VSS
sa1 VDD p VDD A1 o21ai_up
sa2 p Y VDD A2 o21ai_up
sb1 VDD Y VDD B1 o21ai_up
sdb1 Y mid B1 VSS o21ai_down
sda1 mid VSS A1 VSS o21ai_down
sda2 mid VSS A2 VSS o21ai_down
cy Y VSS 1f
.ends sg13g2_o21ai_1
