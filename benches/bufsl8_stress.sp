* iv_bufsl_8 node voltages for the stress rows, through repeated entries to sleep

.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* enter sleep at 5 ns and 85 ns and wake at 45 ns, with A high, low and toggling at 500 MHz
vsleep sleep 0 pwl(0 0 5n 0 5.1n {vdd} 45n {vdd} 45.1n 0 85n 0 85.1n {vdd})
vhigh high 0 {vdd}
vlow low 0 0
vin in 0 pulse(0 {vdd} 0.5n 100p 100p 0.9n 2n)
xin a3 in vdd vss sg13g2_inv_4
xdut1 x1 high sleep vdd vss iv_bufsl_8
xdut2 x2 low sleep vdd vss iv_bufsl_8
xdut3 x3 a3 sleep vdd vss iv_bufsl_8
cx1 x1 0 100f
cx2 x2 0 100f
cx3 x3 0 100f

.option reltol=1e-4

.control
tran 5p 125n 0 20p

* write every net of the devices on vvdd and n1 under the names of the cell's schematic
let case1_x = v(x1)
let case1_a = v(high)
let case1_vdd = v(vdd)
let case1_vss = v(vss)
let case1_vvdd = v(xdut1.vvdd)
let case1_n1 = v(xdut1.n1)
let case1_ng01 = v(xdut1.ng01)
let case1_sleep_n = v(xdut1.sleep_n)
let case1_sleep_b = v(xdut1.sleep_b)
let case2_x = v(x2)
let case2_a = v(low)
let case2_vdd = v(vdd)
let case2_vss = v(vss)
let case2_vvdd = v(xdut2.vvdd)
let case2_n1 = v(xdut2.n1)
let case2_ng01 = v(xdut2.ng01)
let case2_sleep_n = v(xdut2.sleep_n)
let case2_sleep_b = v(xdut2.sleep_b)
let case3_x = v(x3)
let case3_a = v(a3)
let case3_vdd = v(vdd)
let case3_vss = v(vss)
let case3_vvdd = v(xdut3.vvdd)
let case3_n1 = v(xdut3.n1)
let case3_ng01 = v(xdut3.ng01)
let case3_sleep_n = v(xdut3.sleep_n)
let case3_sleep_b = v(xdut3.sleep_b)
set wr_singlescale
set wr_vecnames
wrdata stress.txt case1_x case1_a case1_vdd case1_vss case1_vvdd case1_n1 case1_ng01 case1_sleep_n case1_sleep_b case2_x case2_a case2_vdd case2_vss case2_vvdd case2_n1 case2_ng01 case2_sleep_n case2_sleep_b case3_x case3_a case3_vdd case3_vss case3_vvdd case3_n1 case3_ng01 case3_sleep_n case3_sleep_b
.endc

.end
