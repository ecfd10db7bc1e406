* CDL schematic with a transistor that has no length

.SUBCKT nolength X A VDD VSS
MP0 X A VDD VDD sg13_lv_pmos m=1 w=2.00u ng=2
.ENDS
