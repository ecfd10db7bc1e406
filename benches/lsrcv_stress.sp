* iv_lsrcv_1 node voltages for the stress rows, through 1 mm and with no wire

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

* bare lane, which gives the receiver the largest step
xin2 a2 in vdd vss sg13g2_inv_4
xdrv2 w2 a2 vdd vss iv_lsdrv_4
xdut2 x2 w2 vdd vss iv_lsrcv_1
cx2 x2 0 50f

.option reltol=1e-4

.control
tran 2p 12.5n 0 10p

* write every net of both receivers under the names of the cell's schematic
let lane1_x = v(x1)
let lane1_a = v(w13)
let lane1_vdd = v(vdd)
let lane1_vss = v(vss)
let lane1_n1 = v(xdut1.n1)
let lane1_n2 = v(xdut1.n2)
let lane1_nb = v(xdut1.nb)
let lane1_out = v(xdut1.out)
let lane2_x = v(x2)
let lane2_a = v(w2)
let lane2_vdd = v(vdd)
let lane2_vss = v(vss)
let lane2_n1 = v(xdut2.n1)
let lane2_n2 = v(xdut2.n2)
let lane2_nb = v(xdut2.nb)
let lane2_out = v(xdut2.out)
set wr_singlescale
set wr_vecnames
wrdata stress.txt lane1_x lane1_a lane1_vdd lane1_vss lane1_n1 lane1_n2 lane1_nb lane1_out lane2_x lane2_a lane2_vdd lane2_vss lane2_n1 lane2_n2 lane2_nb lane2_out
.endc

.end
