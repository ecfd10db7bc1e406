* iv_buf_24 ports for the study tests
.subckt iv_buf_24 X A VDD VSS
R0 X A 1k
.ends
