* Cells for the stress script

* MP1 and MN1 sit on boost and mid, and MN2 on neither
.SUBCKT pair X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MP1 boost A mid VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN1 mid X boost VSS sg13_lv_nmos m=1 w=0.50u
+ l=130.00n ng=1
MN2 X A VSS VSS sg13_lv_nmos m=1 w=0.50u l=130.00n ng=1
.ENDS

* a varactor written as a transistor card
.SUBCKT odd X A VDD VSS
MV1 boost A boost VSS sg13_hv_svaricap w=3.74u l=0.30u
MN1 X A VSS VSS sg13_lv_nmos m=1 w=0.50u l=130.00n ng=1
.ENDS

* MP1 reads only columns that exist, MN1 needs mid
.SUBCKT partial X A VDD VSS
MP1 boost A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN1 boost X mid VSS sg13_lv_nmos m=1 w=0.50u l=130.00n ng=1
.ENDS

* a cell with an instance, whose devices the script cannot see
.SUBCKT nested X A VDD VSS
MP1 boost A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
X1 boost X VDD VSS pair
.ENDS
