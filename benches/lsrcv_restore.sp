* iv_lsdrv_4 to iv_lsrcv_1 through 1 mm and 440 um of Metal3 at 500 MHz

.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* Metal3, 0.2 um wide, per um of length, as the ihp-sg13g2 platform of
* OpenROAD-flow-scripts gives it to the router and OpenSTA (setRC.tcl). The
* kit's tech LEF gives 0.515 ohm and 0.092 fF per um at that width, so these
* values are the heavier wire.
.param rwire=1.54329 cwire=0.182832f

* 1 mm is the lane of the plan, 440 um the longest routed lane of the block
.param long=1000 short=440

* drive both lanes from one 500 MHz source
vin in 0 pulse(0 {vdd} 0.5n 100p 100p 0.9n 2n)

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

* lane of 440 um, pi-3
xin2 a2 in vdd vss sg13g2_inv_4
xdrv2 w20 a2 vdd vss iv_lsdrv_4
c20 w20 0 {cwire*short/6}
r21 w20 w21 {rwire*short/3}
c21 w21 0 {cwire*short/3}
r22 w21 w22 {rwire*short/3}
c22 w22 0 {cwire*short/3}
r23 w22 w23 {rwire*short/3}
c23 w23 0 {cwire*short/6}
xdut2 x2 w23 vdd vss iv_lsrcv_1
cx2 x2 0 50f

.option reltol=1e-4

.control
tran 5p 18.5n 0 20p

* find each level of X between its crossings of half the supply
* Two cycles of each lane are read, from 12 ns on. A lane whose X stops
* crossing fails its measures and so voids the run.
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran fall1a when v(x1)=$&half fall=1 td=12n
meas tran rise1a when v(x1)=$&half rise=1 td=$&fall1a
meas tran fall1b when v(x1)=$&half fall=1 td=$&rise1a
meas tran rise1b when v(x1)=$&half rise=1 td=$&fall1b
meas tran fall1c when v(x1)=$&half fall=1 td=$&rise1b
meas tran fall2a when v(x2)=$&half fall=1 td=12n
meas tran rise2a when v(x2)=$&half rise=1 td=$&fall2a
meas tran fall2b when v(x2)=$&half fall=1 td=$&rise2a
meas tran rise2b when v(x2)=$&half rise=1 td=$&fall2b
meas tran fall2c when v(x2)=$&half fall=1 td=$&rise2b
meas tran low1a min v(x1) from=$&fall1a to=$&rise1a
meas tran low1b min v(x1) from=$&fall1b to=$&rise1b
meas tran high1a max v(x1) from=$&rise1a to=$&fall1b
meas tran low2a min v(x2) from=$&fall2a to=$&rise2a
meas tran low2b min v(x2) from=$&fall2b to=$&rise2b
meas tran high2a max v(x2) from=$&rise2a to=$&fall2b
meas tran high1b max v(x1) from=$&rise1b to=$&fall1c
meas tran high2b max v(x2) from=$&rise2b to=$&fall2c

define lesser(p, q) (p + q - abs(p - q)) / 2
define greater(p, q) (p + q + abs(p - q)) / 2

* keep the highest low level and the lowest high level of both lanes
let low = greater(greater(low1a, low1b), greater(low2a, low2b))
let high = lesser(lesser(high1a, high1b), lesser(high2a, high2b))
let x_low_share = low / supply
let x_high_share = high / supply
echo "x_low_share = $&x_low_share"
echo "x_high_share = $&x_high_share"
.endc

.end
