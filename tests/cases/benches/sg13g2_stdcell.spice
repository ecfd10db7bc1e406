* Stand-in sg13g2_inv_4

* Invert A linearly and delay Y by 20 ps
* The line is matched at both ends, so Y is half the drive and nothing reflects.
.subckt sg13g2_inv_4 Y A VDD VSS
bdrive drive VSS v = 2 * (V(VDD,VSS) - V(A,VSS))
rsend drive near 50
tdelay near VSS Y VSS z0=50 td=20p
rend Y VSS 50
.ends sg13g2_inv_4
