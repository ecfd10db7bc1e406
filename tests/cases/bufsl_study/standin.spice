* Ideal stand-ins for the header study deck

* X follows A through 1k while SLEEP is low, and 1.2G leaks 1 nA at 1.2 V
.subckt iv_bufsl_8_w10 X A SLEEP VDD VSS
Bout n VSS V=V(A,VSS)*(1-V(SLEEP,VSS)/V(VDD,VSS))
Rout n X 1k
Rleak VDD VSS 1.2G
.ends iv_bufsl_8_w10

.subckt iv_bufsl_8_ideal X A SLEEP VDD VSS
Bout n VSS V=V(A,VSS)*(1-V(SLEEP,VSS)/V(VDD,VSS))
Rout n X 1k
Rleak VDD VSS 600Meg
.ends iv_bufsl_8_ideal

.subckt sg13g2_buf_8 X A VDD VSS
Bout n VSS V=V(A,VSS)
Rout n X 500
Rleak VDD VSS 1.2G
.ends sg13g2_buf_8

.subckt sg13g2_inv_4 Y A VDD VSS
Bout Y VSS V=V(VDD,VSS)-V(A,VSS)
.ends sg13g2_inv_4
