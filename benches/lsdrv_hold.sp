* iv_lsdrv_4 held levels at 1 pF

.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* drive A high from 1 ns and low from 21 ns
vin in 0 pulse({vdd} 0 1n 100p 100p 19.9n 100n)
xin a in vdd vss sg13g2_inv_4
xdut x a vdd vss iv_lsdrv_4
cx x 0 1p

.option reltol=1e-4

.control
* Let the step grow to 200 ps, because the extracted cell makes every step costly.
* With reltol=1e-4 each level reads within 1.5 mV of a run with 2 ps steps, at a
* seventh of its time (tt, 1.2 V).
tran 10p 32n 0 200p

* sample the levels 10 ns after each edge of A
meas tran supply find v(vdd) at=1n
meas tran x_rose find v(x) at=11.05n
meas tran x_fell find v(x) at=31.05n
let x_high_drop = supply - x_rose
let x_low = x_fell
echo "x_high_drop = $&x_high_drop"
echo "x_low = $&x_low"
.endc

.end
