* iv_lsrcv_1 node 2 at the end of each high half-cycle, through 1 mm and with no wire

.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* Metal3 per um, as in lsrcv_restore.sp
.param rwire=1.54329 cwire=0.182832f long=1000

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

* bare lane, whose steeper edge boosts node 2 before M5 has lifted it
xin2 a2 in vdd vss sg13g2_inv_4
xdrv2 w2 a2 vdd vss iv_lsdrv_4
xdut2 x2 w2 vdd vss iv_lsrcv_1
cx2 x2 0 50f

.option reltol=1e-4

.control
tran 5p 12.5n 0 20p

* find the middle of each lane's swing over the last two cycles
meas tran supply find v(vdd) at=1n
meas tran low1 min v(w13) from=8.5n to=12.5n
meas tran high1 max v(w13) from=8.5n to=12.5n
meas tran low2 min v(w2) from=8.5n to=12.5n
meas tran high2 max v(w2) from=8.5n to=12.5n
let middle1 = (low1 + high1) / 2
let middle2 = (low2 + high2) / 2

* sample node 2 100 ps before A falls through the middle, in each of the last two cycles
meas tran fall1a when v(w13)=$&middle1 fall=1 td=8.5n
meas tran fall1b when v(w13)=$&middle1 fall=1 td=10.5n
meas tran fall2a when v(w2)=$&middle2 fall=1 td=8.5n
meas tran fall2b when v(w2)=$&middle2 fall=1 td=10.5n
let at1a = fall1a - 100p
let at1b = fall1b - 100p
let at2a = fall2a - 100p
let at2b = fall2b - 100p
meas tran node1a find v(xdut1.n2) at=$&at1a
meas tran node1b find v(xdut1.n2) at=$&at1b
meas tran node2a find v(xdut2.n2) at=$&at2a
meas tran node2b find v(xdut2.n2) at=$&at2b

define lesser(p, q) (p + q - abs(p - q)) / 2

* keep the lowest sample, as its distance below VDD
let lowest = lesser(lesser(node1a, node1b), lesser(node2a, node2b))
let node2_gap = supply - lowest
echo "node2_gap = $&node2_gap"
.endc

.end
