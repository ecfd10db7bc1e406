* Stand-in iv_lsrcv_1 with set levels, 0.05 VDD and 0.95 VDD through 8 kohm

* Switch the source as A passes 0.575 V, the middle of the ideal driver's 0.30 V
* and 0.85 V. On the bench's 50 fF the 0.4 ns time constant leaves X short of
* its level at the end of each 1 ns half-cycle.
.subckt iv_lsrcv_1 X A VDD VSS
bsource source VSS v = V(VDD,VSS) * (0.05 + 0.90 * min(max((V(A,VSS) - 0.575) / 0.01 + 0.5, 0), 1))
rout source X 8k
.ends iv_lsrcv_1
