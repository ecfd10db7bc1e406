* tc_lsin with switches that turn above its input's high level

.subckt tc_lsin X A VDD VSS
sup VDD X A VSS swup
sdown X VSS VSS A swdown
rleak VDD VSS 1Meg
.model swup sw vt=1.0 vh=0 ron=1k roff=1e12
.model swdown sw vt=-1.0 vh=0 ron=3k roff=1e12
.ends tc_lsin
