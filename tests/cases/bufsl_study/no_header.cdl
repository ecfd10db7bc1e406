* no header

.SUBCKT iv_bufsl_8 X A SLEEP VDD VSS
*.PININFO A:I SLEEP:I X:O VDD:B VSS:B
MP1 X A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 X A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
