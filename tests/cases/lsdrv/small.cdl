* Small CDL schematic

.SUBCKT small_cdl X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP0 X A VDD VDD sg13_lv_pmos m=1 w=2.00u l=130.00n
+ ng=2
MN0 X A VSS VSS sg13_lv_nmos m=1 w=0.15u l=10.00u ng=1
R0 X VSS 1Meg
.ENDS
