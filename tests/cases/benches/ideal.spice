* Stand-in iv_lsdrv_4, 0.30 V and 0.85 V through 100 ohm

* Move the source with A, from 0.30 V at A = 0 to 0.85 V at A = VDD
.subckt iv_lsdrv_4 X A VDD VSS
bsource source VSS v = 0.30 + 0.55 * min(max(V(A,VSS) / V(VDD,VSS), 0), 1)
rout source X 100
.ends iv_lsdrv_4
