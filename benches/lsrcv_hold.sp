* iv_lsrcv_1 with A held at each level for 100 us, through 1 mm and with no wire

.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* Metal3 per um, as in lsrcv_restore.sp
.param rwire=1.54329 cwire=0.182832f long=1000

* run four 500 MHz cycles, then hold A high and low for 100 us each
* The steady source leaves A rising at 7.6 ns, so the high hold starts there.
vsteady in idle pulse(0 {vdd} 0.5n 100p 100p 0.9n 2n 4)
vidle idle 0 pwl(0 0 100.0076u 0 100.0077u {vdd} 200.0076u {vdd} 200.0077u 0)

* lane of 1 mm, pi-3
xin1 a1 in vdd vss sg13g2_inv_4
xdrv1 w10 a1 vdd vss iv_lsdrv_4
c10 w10 0 {cwire*long/6}
r11 w10 w11 {rwire*long/3}
c11 w11 0 {cwire*long/3}
r12 w11 w12 {rwire*long/3}
c12 w12 0 {cwire*long/3}
r13 w12 w13 {rwire*long/3}
c13 w13 0 {cwire*long/6}
xdut1 x1 w13 vdd vss iv_lsrcv_1
cx1 x1 0 50f

* bare lane, which gives the receiver the largest step
xin2 a2 in vdd vss sg13g2_inv_4
xdrv2 w2 a2 vdd vss iv_lsdrv_4
xdut2 x2 w2 vdd vss iv_lsrcv_1
cx2 x2 0 50f

* copy each X through an ideal 1 ns delay, to sample X half a cycle after its crossing
* A find at a time near 100 us is written with six digits and lands up to 0.5 ns off, so
* X is read when its delayed copy crosses instead.
ecopy1 xcopy1 0 x1 0 1
tdelay1 xcopy1 0 xlate1 0 z0=50 td=1n
rlate1 xlate1 0 50
ecopy2 xcopy2 0 x2 0 1
tdelay2 xcopy2 0 xlate2 0 z0=50 td=1n
rlate2 xlate2 0 50

.option reltol=1e-4

.control
* Let the step grow to 500 ns through each hold. Each source edge is a
* breakpoint that restarts the step small.
tran 0.2n 200.0106u 0 500n

* take the extreme level of X through each hold
meas tran supply find v(vdd) at=1n
meas tran held_high1 min v(x1) from=20n to=100.0076u
meas tran held_high2 min v(x2) from=20n to=100.0076u
meas tran held_low1 max v(x1) from=100.0126u to=200.0076u
meas tran held_low2 max v(x2) from=100.0126u to=200.0076u

* sample X half a cycle after it crosses half the supply on the edge that ends each hold
let half = supply / 2
meas tran edge_low1 find v(x1) when v(xlate1)=$&half fall=1 td=100.0076u
meas tran edge_low2 find v(x2) when v(xlate2)=$&half fall=1 td=100.0076u
meas tran edge_high1 find v(x1) when v(xlate1)=$&half rise=1 td=200.0076u
meas tran edge_high2 find v(x2) when v(xlate2)=$&half rise=1 td=200.0076u

define lesser(p, q) (p + q - abs(p - q)) / 2
define greater(p, q) (p + q + abs(p - q)) / 2

* keep the highest low level and the lowest high level of both lanes
let low = greater(greater(held_low1, held_low2), greater(edge_low1, edge_low2))
let high = lesser(lesser(held_high1, held_high2), lesser(edge_high1, edge_high2))
let x_low_share = low / supply
let x_high_share = high / supply
echo "x_low_share = $&x_low_share"
echo "x_high_share = $&x_high_share"
.endc

.end
