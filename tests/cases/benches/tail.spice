* Stand-in iv_lsdrv_4, 0.30 V and 0.85 V through 2 kohm

* Move the source with A, from 0.30 V at A = 0 to 0.85 V at A = VDD
* At 1 pF the 2 ns time constant leaves X 3.7 mV short of its level 10 ns after an edge.
.subckt iv_lsdrv_4 X A VDD VSS
bsource source VSS v = 0.30 + 0.55 * min(max(V(A,VSS) / V(VDD,VSS), 0), 1)
rout source X 2k
.ends iv_lsdrv_4
