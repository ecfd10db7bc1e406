* iv_bufsl_8 parked by SLEEP while A toggles, 10 fF and 1 pF

.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* toggle A at 500 MHz throughout, and raise SLEEP at 5 ns
vin in 0 pulse(0 {vdd} 0.5n 100p 100p 0.9n 2n)
vsleep sleep 0 pwl(0 0 5n 0 5.1n {vdd})
xin a in vdd vss sg13g2_inv_4
xlight xl a sleep vdd vss iv_bufsl_8
xheavy xh a sleep vdd vss iv_bufsl_8
cl xl 0 10f
ch xh 0 1p

.option reltol=1e-4

.control
tran 5p 40n 0 20p

* take the highest X of both loads once the sleep edge is 15 ns old
meas tran supply find v(vdd) at=1n
meas tran light_top max v(xl) from=20n to=40n
meas tran heavy_top max v(xh) from=20n to=40n
let top = (light_top + heavy_top + abs(light_top - heavy_top)) / 2
let x_share_8 = top / supply
echo "x_share_8 = $&x_share_8"
.endc

.end
