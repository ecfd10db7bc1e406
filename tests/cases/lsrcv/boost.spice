* Stand-in iv_lsrcv_1 with node 2 held at set levels

* X follows A through an ideal switch, so the lane runs as the real one does.
* iv_lsrcv_1 holds node 2 at 1.15 V, iv_lsrcv_1_sag at 1.09 V, and
* iv_lsrcv_1_over at 1.25 V, above VDD.
.subckt iv_lsrcv_1 X A VDD VSS
bx X VSS v = V(A, VSS) > 0.575 ? V(VDD, VSS) : 0
vn2 n2 VSS 1.15
.ends iv_lsrcv_1

.subckt iv_lsrcv_1_sag X A VDD VSS
bx X VSS v = V(A, VSS) > 0.575 ? V(VDD, VSS) : 0
vn2 n2 VSS 1.09
.ends iv_lsrcv_1_sag

.subckt iv_lsrcv_1_over X A VDD VSS
bx X VSS v = V(A, VSS) > 0.575 ? V(VDD, VSS) : 0
vn2 n2 VSS 1.25
.ends iv_lsrcv_1_over
