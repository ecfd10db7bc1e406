* Stand-in iv_lsdrv_4 whose X stays at 0.6 V

.subckt iv_lsdrv_4 X A VDD VSS
vsource source VSS 0.6
rout source X 100
.ends iv_lsdrv_4
