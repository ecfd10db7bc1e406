* Stand-in iv_lsrcv_1 with known inner nodes

* Drive every inner net of the schematic from its own PWL, for VDD = 1.2 V
* n1 and n2 rise past VDD by 0.36 V and 0.32 V, and out by 0.04 V.
* A is left to the driver, so it swings between the driver's 0.30 V and 0.85 V.
.subckt iv_lsrcv_1 X A VDD VSS
vx X VSS pwl(0 0 3.6n 0 3.7n 1.2 9.3n 1.2 9.4n 0)
vn1 n1 VSS pwl(0 1.20 3.8n 1.20 4.0n 1.56 5n 1.56 5.2n 1.30 9n 1.30 9.2n 1.20)
vn2 n2 VSS pwl(0 0.35 4n 0.35 4.2n 1.52 5n 1.52 5.2n 0.40 8n 0.40 8.2n 1.30)
vnb nb VSS pwl(0 0.1 3.8n 0.1 3.9n 1.2 9n 1.2 9.1n 0.1)
vout out VSS pwl(0 1.24 3.6n 1.24 3.7n 0 9.3n 0 9.4n 1.24)
.ends iv_lsrcv_1
