* Stand-in iv_lsdrv_4 that swings 10 mV, 0.595 V and 0.605 V through 100 ohm

* Move the source with A, from 0.595 V at A = 0 to 0.605 V at A = VDD
.subckt iv_lsdrv_4 X A VDD VSS
bsource source VSS v = 0.595 + 0.01 * min(max(V(A,VSS) / V(VDD,VSS), 0), 1)
rout source X 100
.ends iv_lsdrv_4
