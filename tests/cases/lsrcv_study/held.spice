* Held-input stand-in for the iv_lsrcv_1 study

* Buffer whose supply current depends on A
*
* 200k across the supply draws 6 uA, and 300k switched in while A is above 0.6 V adds 4 uA.
* 1Meg from VDD to A pushes (VDD - A) / 1Meg into the line.
.subckt tc_held X A VDD VSS
rbase VDD VSS 200k
sextra VDD extra A VSS heldhigh
rextra extra VSS 300k
rline VDD A 1meg
sup VDD X A VSS heldhigh
sdown X VSS VSS A heldlow
.ends tc_held

* Close above 0.6 V and below 0.6 V
.model heldhigh sw vt=0.6 vh=0.001 ron=1m roff=1e12
.model heldlow sw vt=-0.6 vh=0.001 ron=1m roff=1e12
