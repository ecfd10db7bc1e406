* sg13g2_buf_1 stand-in with its ports swapped
.subckt sg13g2_buf_1 A X VDD VSS
R0 X VSS 1Meg
.ends sg13g2_buf_1
