* header drawn as a thin-oxide device

.SUBCKT iv_bufsl_8 X A SLEEP VDD VSS
*.PININFO A:I SLEEP:I X:O VDD:B VSS:B
MH0 vvdd SLEEP VDD VDD sg13_lv_pmos m=1 w=10.00u l=130.00n ng=9
MN1 X vvdd VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
