* sg13g2_inv_4 stand-in
.subckt sg13g2_inv_4 Y A VDD VSS
R0 Y VSS 1Meg
.ends sg13g2_inv_4
