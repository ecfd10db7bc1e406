* Stand-in iv_lsrcv_1 whose levels are worst in the first cycle read by the restore bench

* Raise the low level from 0.05 VDD to 0.12 VDD from 12.2 ns to 14.1 ns, and
* drop the high level from 0.95 VDD to 0.88 VDD from 13.2 ns to 15.1 ns. Each
* level moves while X is at the other one, for VDD = 1.2 V.
.subckt iv_lsrcv_1 X A VDD VSS
vlow low VSS pwl(0 0.06 12.1n 0.06 12.2n 0.144 14.1n 0.144 14.2n 0.06)
vhigh high VSS pwl(0 1.14 13.1n 1.14 13.2n 1.056 15.1n 1.056 15.2n 1.14)
bsource source VSS v = V(low,VSS) + (V(high,VSS) - V(low,VSS)) * min(max((V(A,VSS) - 0.575) / 0.01 + 0.5, 0), 1)
rout source X 1k
.ends iv_lsrcv_1
