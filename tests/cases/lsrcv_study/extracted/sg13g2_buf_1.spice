* sg13g2_buf_1 stand-in
.subckt sg13g2_buf_1 X A VDD VSS
R0 X VSS 1Meg
.ends sg13g2_buf_1
