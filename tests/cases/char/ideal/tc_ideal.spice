* tc_ideal ideal switch buffer

.subckt tc_ideal X A VDD VSS
* Pull-up closes when A is high, pull-down when A is low
sup VDD X A VSS swup
sdown X VSS VSS A swdown
cin A VSS 10f
rleak VDD VSS 1Meg

* The pull-down is three times weaker than the pull-up, so a swapped edge
* shows in every timing table
.model swup sw vt=0.6 vh=0.001 ron=1k roff=1e12
.model swdown sw vt=-0.6 vh=0.001 ron=3k roff=1e12
.ends tc_ideal
