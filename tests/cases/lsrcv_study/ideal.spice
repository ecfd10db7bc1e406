* Ideal cells for the iv_lsrcv_1 study

* Driver with its switches turning at 0.6 V, half of a 1.2 V supply
.subckt tc_inv Y A VDD VSS
sup VDD Y VSS A swlow
sdown Y VSS A VSS swhigh
cout Y VSS 10f
.ends tc_inv

* Low-swing line driver that follows A between 0.3 V and 0.9 V through 100 ohm
.subckt tc_line X A VDD VSS
vhigh high VSS 0.9
vlow low VSS 0.3
sup high out A VSS swhigh
sdown out low VSS A swlow
rout out X 100
.ends tc_line

* Receiver that switches at 0.6 V, the middle of the line's swing
*
* X charges CL through 1k and discharges it through 1.5k, so the delays are RC ln 2 and the
* unequal resistors show a swapped edge. The 100k across the supply adds a known V^2/R, and node
* 2 sits at 1.14 V, 60 mV below a 1.2 V supply.
.subckt tc_rcv X A VDD VSS
sup VDD up A VSS swhigh
rup up X 1k
sdown X down VSS A swlow
rdown down VSS 1.5k
rleak VDD VSS 100k
vnode n2 VSS 1.14
.ends tc_rcv

* Close above 0.6 V and below 0.6 V
.model swhigh sw vt=0.6 vh=0.001 ron=1m roff=1e12
.model swlow sw vt=-0.6 vh=0.001 ron=1m roff=1e12
