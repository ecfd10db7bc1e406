* Small CDL schematic with groups

* Every device of small_cdl sits under the comment line above its group. The card of MN1
* runs onto a continuation line.
.SUBCKT small_cdl X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B

* input stage
MP0 mid A VDD VDD sg13_lv_pmos m=1 w=2.00u l=130.00n ng=2
MN0 mid A VSS VSS sg13_lv_nmos m=1 w=1.50u l=130.00n ng=2

* output
MP1 X mid VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 X mid VSS VSS sg13_lv_nmos m=1
+ w=0.74u l=0.5u
R0 X VSS 1Meg
.ENDS

.SUBCKT nowidth X A VDD VSS
MP0 X A VDD VDD sg13_lv_pmos m=1 l=130.00n ng=2
.ENDS

.SUBCKT resistor X A VDD VSS
MR0 X A VDD VDD rppd w=0.5u l=2u
.ENDS

.SUBCKT noends X A VDD VSS
MP0 X A VDD VDD sg13_lv_pmos m=1 w=1u l=130.00n
