* Stand-in iv_lsdrv_4 whose high level creeps up while the line idles

* Raise the high level by up to 0.1 V from 1 us on, with a 20 us time constant
.subckt iv_lsdrv_4 X A VDD VSS
vcreep creep VSS exp(0 0.1 1u 20u 1 1)
bsource source VSS v = 0.30 + (0.55 + V(creep,VSS)) * min(max(V(A,VSS) / V(VDD,VSS), 0), 1)
rout source X 100
.ends iv_lsdrv_4
