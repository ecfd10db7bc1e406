* sg13g2_buf_16 with its first ports swapped
.subckt sg13g2_buf_16 A X VDD VSS
R0 X A 1k
.ends
