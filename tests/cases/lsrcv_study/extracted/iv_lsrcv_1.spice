* iv_lsrcv_1 stand-in
.subckt iv_lsrcv_1 X A VDD VSS
R0 X VSS 1Meg
.ends iv_lsrcv_1
