* iv_buf_24 schematic

* Both stages scale sg13g2_buf_16 by 1.5 (output 17.76u / 26.88u, first
* stage 6.66u / 10.08u). The row leaves 0.81u NMOS and 1.22u PMOS fingers,
* so the output takes 22 fingers and the first stage 8, which keeps the
* kit buffer's stage ratio of about 2.7 and its P/N ratio of 1.5.
.SUBCKT iv_buf_24 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos m=1 w=6.48u l=130.00n ng=8
MP0 net1 A VDD VDD sg13_lv_pmos m=1 w=9.76u l=130.00n ng=8
MN1 X net1 VSS VSS sg13_lv_nmos m=1 w=17.82u l=130.00n ng=22
MP1 X net1 VDD VDD sg13_lv_pmos m=1 w=26.84u l=130.00n ng=22
.ENDS
