* Stand-in iv_lsrcv_1 whose X floats through each hold of the hold bench

* Drive X through 8 kohm as rc.spice does, except from 1 us to 100 us and from
* 101 us to 200 us, where only a 2 Gohm leak to VDD / 2 holds it. On the bench's
* 50 fF the leak has a 100 us time constant. The drive returns 7.6 ns before
* each edge of the bench, so X is back at its level when A moves.
.subckt iv_lsrcv_1 X A VDD VSS
bsource source VSS v = V(VDD,VSS) * (0.05 + 0.90 * min(max((V(A,VSS) - 0.575) / 0.01 + 0.5, 0), 1))
vdrive drive VSS pwl(0 1 1u 1 1.001u 0 100u 0 100.001u 1 101u 1 101.001u 0 200u 0 200.001u 1)
bdrive VSS X i = V(drive,VSS) * (V(source,VSS) - V(X,VSS)) / 8000
bmiddle middle VSS v = V(VDD,VSS) / 2
rleak X middle 2g
.ends iv_lsrcv_1
