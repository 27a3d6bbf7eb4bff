* ideal two-input NAND with the port order of the extracted kit cell
.model nand_up sw vt=0.6 vh=0.05 ron=2k roff=1e12
.model nand_down sw vt=0.6 vh=0.05 ron=1k roff=1e12

.subckt sg13g2_nand2_1 Y A B VDD VSS
sa VDD Y VDD A nand_up
sb VDD Y VDD B nand_up
sda Y mid A VSS nand_down
sdb mid VSS B VSS nand_down
cy Y VSS 1f
.ends sg13g2_nand2_1
