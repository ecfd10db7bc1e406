* Stand-in iv_lsdrv_4 whose output resistor shrinks to 100 ohm in the prior cycle

* Step the resistor from 150 ohm to 100 ohm at 20.95 ns, while X is low
* The high level of the prior cycle then moves most between the loads.
.subckt iv_lsdrv_4 X A VDD VSS
bsource source VSS v = 0.30 + 0.55 * min(max(V(A,VSS) / V(VDD,VSS), 0), 1)
vohms ohms VSS pwl(0 150 20.945n 150 20.955n 100)
bout source X i = V(source,X) / V(ohms,VSS)
.ends iv_lsdrv_4
