* iv_buf_24 cut off before its end
.subckt iv_buf_24 X A VDD VSS
R0 X A 1k
