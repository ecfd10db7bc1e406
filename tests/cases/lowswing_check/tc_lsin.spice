* tc_lsin ideal switch buffer with a low-swing input

.subckt tc_lsin X A VDD VSS
* Both switches turn at 0.45 V, the lower slew threshold, so the output edge starts half
* a slew before the input's delay threshold on a rise and half a slew after it on a fall
sup VDD X A VSS swup
sdown X VSS VSS A swdown
cin A VSS 10f
rleak VDD VSS 1Meg
.model swup sw vt=0.45 vh=0 ron=1k roff=1e12
.model swdown sw vt=-0.45 vh=0 ron=3k roff=1e12
.ends tc_lsin
