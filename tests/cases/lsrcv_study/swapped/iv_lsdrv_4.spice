* iv_lsdrv_4 stand-in
.subckt iv_lsdrv_4 X A VDD VSS
R0 X VSS 1Meg
.ends iv_lsdrv_4
