* tc_clamp ideal switch low-swing driver

.subckt tc_clamp X A VDD VSS
* Charge X from VDD through 1k while A is high, up to 0.9 V. The current tapers
* off over the last 50 mV, because a switch that opens on X overshoots by a
* whole time step of the solver.
sup VDD up A VSS swon
bup up X i = v(up, X) / 1e3 * max(0, min(1, (0.9 - v(X)) / 0.05))

* Discharge X to VSS through 3k while A is low, down to 0.3 V
sdown down VSS VSS A swoff
bdown X down i = v(X, down) / 3e3 * max(0, min(1, (v(X) - 0.3) / 0.05))

* Weak dividers hold X at 0.9 V with A high and at 0.3 V with A low, as the
* clamps of a real driver do, and draw 0.3 uA from VDD in both states
shighup VDD highup A VSS swon
rhighup highup X 1Meg
shighdown X highdown A VSS swon
rhighdown highdown VSS 3Meg
slowup VDD lowup VSS A swoff
rlowup lowup X 3Meg
slowdown X lowdown VSS A swoff
rlowdown lowdown VSS 1Meg
cin A VSS 10f

.model swon sw vt=0.6 vh=0.001 ron=1m roff=1e12
.model swoff sw vt=-0.6 vh=0.001 ron=1m roff=1e12
.ends tc_clamp
