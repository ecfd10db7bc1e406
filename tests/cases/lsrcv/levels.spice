* Stand-in iv_lsrcv_1 with set levels, 0.05 VDD and 0.95 VDD through 1 kohm

* Switch the source as A passes 0.575 V, the middle of the ideal driver's 0.30 V
* and 0.85 V, across a 10 mV window. On the bench's 50 fF the 50 ps time
* constant settles X within each half-cycle.
.subckt iv_lsrcv_1 X A VDD VSS
bsource source VSS v = V(VDD,VSS) * (0.05 + 0.90 * min(max((V(A,VSS) - 0.575) / 0.01 + 0.5, 0), 1))
rout source X 1k
.ends iv_lsrcv_1

* Weaker copy for one lane of a bench, 0.10 VDD and 0.90 VDD through 1 kohm
.subckt iv_lsrcv_1_weak X A VDD VSS
bsource source VSS v = V(VDD,VSS) * (0.10 + 0.80 * min(max((V(A,VSS) - 0.575) / 0.01 + 0.5, 0), 1))
rout source X 1k
.ends iv_lsrcv_1_weak
