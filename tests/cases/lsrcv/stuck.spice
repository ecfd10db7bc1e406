* Stand-in iv_lsrcv_1 whose X stays at 0.3 VDD

.subckt iv_lsrcv_1 X A VDD VSS
bsource source VSS v = 0.3 * V(VDD,VSS)
rout source X 1k
.ends iv_lsrcv_1
