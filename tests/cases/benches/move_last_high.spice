* Stand-in iv_lsdrv_4 whose output resistor grows to 150 ohm in the prior cycle

* Step the resistor from 100 ohm to 150 ohm at 20.95 ns, while X is low
* The high level of the last cycle then moves most between the loads.
.subckt iv_lsdrv_4 X A VDD VSS
bsource source VSS v = 0.30 + 0.55 * min(max(V(A,VSS) / V(VDD,VSS), 0), 1)
vohms ohms VSS pwl(0 100 20.945n 100 20.955n 150)
bout source X i = V(source,X) / V(ohms,VSS)
.ends iv_lsdrv_4
