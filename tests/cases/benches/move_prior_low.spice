* Stand-in iv_lsdrv_4 whose output resistor shrinks to 100 ohm before the last cycle

* Move the source while A is between 0 and VDD / 2
* X then falls 50 ps later than it rises, which moves the low level of the 5 pF copy further
* from that of the 1 pF copy than its high level.
.subckt iv_lsdrv_4 X A VDD VSS
bsource source VSS v = 0.30 + 0.55 * min(max(2 * V(A,VSS) / V(VDD,VSS), 0), 1)

* Step the resistor from 150 ohm to 100 ohm at 21.95 ns, while X is high
vohms ohms VSS pwl(0 150 21.945n 150 21.955n 100)
bout source X i = V(source,X) / V(ohms,VSS)
.ends iv_lsdrv_4
