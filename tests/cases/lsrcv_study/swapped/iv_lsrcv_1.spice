* iv_lsrcv_1 stand-in with its ports swapped
.subckt iv_lsrcv_1 A X VDD VSS
R0 X VSS 1Meg
.ends iv_lsrcv_1
