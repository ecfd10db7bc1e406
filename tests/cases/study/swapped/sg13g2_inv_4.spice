* sg13g2_inv_4 ports for the study tests
.subckt sg13g2_inv_4 Y A VDD VSS
R0 Y A 1k
.ends
