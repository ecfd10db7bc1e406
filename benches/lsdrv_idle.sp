* iv_lsdrv_4 idle line and its first edge, 1 pF

.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* run eleven 500 MHz cycles, then hold A high and low for 100 us each
* The steady source leaves A rising at 21.5 ns, so the high idle starts there.
vsteady in idle pulse(0 {vdd} 0.5n 100p 100p 0.9n 2n 11)
vidle idle 0 pwl(0 0 100.0215u 0 100.0216u {vdd} 200.0215u {vdd} 200.0216u 0)
xin a in vdd vss sg13g2_inv_4
xdut x a vdd vss iv_lsdrv_4
cx x 0 1p

.option reltol=1e-4

.control
* Let the step grow to 500 ns through the idle to keep the run short. Each source
* edge is a breakpoint that restarts the step small, and reltol=1e-4 keeps
* every delay within 1 ps of a run with steps of 1 ps through the edges. On the
* extracted cell (tt, 1.2 V) every figure equals that of a run held to 20 ns.
tran 0.2n 200.0245u 0 500n

* sample the levels of the last steady cycle and of each idle
meas tran supply find v(vdd) at=1n
meas tran steady_high find v(x) at=20.5n
meas tran steady_low find v(x) at=21.5n
meas tran idle_high find v(x) at=100.0215u
meas tran idle_low find v(x) at=200.0215u
let x_high_drop = supply - idle_high
let x_low = idle_low
echo "x_high_drop = $&x_high_drop"
echo "x_low = $&x_low"

* time each edge from A at half the supply to X at the middle of the steady swing
* Each delay is one trig and targ measure, because a measure keeps seven digits
* and a crossing time near 100 us read alone would be rounded to 100 ps.
let half = supply / 2
let middle = (steady_high + steady_low) / 2
meas tran fall_steady trig v(a) val=$&half fall=1 td=20.5n targ v(x) val=$&middle fall=1 td=20.5n
meas tran rise_steady trig v(a) val=$&half rise=1 td=21.5n targ v(x) val=$&middle rise=1 td=21.5n
meas tran fall_idle trig v(a) val=$&half fall=1 td=100.0215u targ v(x) val=$&middle fall=1 td=100.0215u
meas tran rise_idle trig v(a) val=$&half rise=1 td=200.0215u targ v(x) val=$&middle rise=1 td=200.0215u

* compare each first edge with its steady edge and keep the worse
let fall_ratio = fall_idle / fall_steady
let rise_ratio = rise_idle / rise_steady
let first_edge_ratio = (fall_ratio + rise_ratio + abs(fall_ratio - rise_ratio)) / 2
echo "first_edge_ratio = $&first_edge_ratio"
.endc

.end
