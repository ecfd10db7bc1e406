* sg13g2_buf_16 ports for the study tests
.subckt sg13g2_buf_16 X A VDD VSS
R0 X A 1k
.ends
