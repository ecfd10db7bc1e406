* Ideal cells for the iv_lsdrv_4 study

* Driver with its switches turning at 0.6 V, half of a 1.2 V supply
.subckt tc_inv Y A VDD VSS
sup VDD Y VSS A swlow
sdown Y VSS A VSS swhigh
cout Y VSS 10f
.ends tc_inv

* Low-swing cell that clamps X at 0.3 V and 0.9 V
*
* X charges from VDD through 200 ohm while A is high and stops at 0.9 V, and it discharges
* through 600 ohm while A is low and stops at 0.3 V. The unequal resistors show a swapped edge.
.subckt tc_clamp X A VDD VSS
vhigh high VSS 0.9
vlow low VSS 0.3
sup VDD up A VSS swhigh
rup up upstop 200
supstop upstop X high X swstop
sdownstop X downstop X low swstop
rdown downstop down 600
sdown down VSS VSS A swlow
rleak VDD VSS 1Meg

* Hold X at the clamp level of the state of A through 10 Meg. Without it X has no operating
* point, because the stop switches leave it floating between the levels.
sholdhigh X holdhigh A VSS swhigh
rholdhigh holdhigh high 10Meg
sholdlow X holdlow VSS A swlow
rholdlow holdlow low 10Meg
.ends tc_clamp

* Full-swing cell with a 100 ohm pull-up and a 150 ohm pull-down
.subckt tc_buf X A VDD VSS
sup VDD up A VSS swhigh
rup up X 100
sdown X down VSS A swlow
rdown down VSS 150
rleak VDD VSS 1Meg
.ends tc_buf

* Close above 0.6 V, below 0.6 V, and while the stop source leads X
.model swhigh sw vt=0.6 vh=0.001 ron=1m roff=1e12
.model swlow sw vt=-0.6 vh=0.001 ron=1m roff=1e12
.model swstop sw vt=0.001 vh=0.001 ron=1m roff=1e12
