* iv_lsdrv_4 swing at 500 MHz, 1 pF and 5 pF

.include sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* drive both copies from one 500 MHz source
vin in 0 pulse(0 {vdd} 0.5n 100p 100p 0.9n 2n)

xin1 a1 in vdd vss sg13g2_inv_4
xdut1 x1 a1 vdd vss iv_lsdrv_4
cx1 x1 0 1p

xin5 a5 in vdd vss sg13g2_inv_4
xdut5 x5 a5 vdd vss iv_lsdrv_4
cx5 x5 0 5p

.control
* Let the step grow to 20 ps, because the extracted cell makes every step costly. Each
* level reads within 3.5 mV, and the swing within 1 mV, of a run held to 5 ps steps
* (extracted cell, tt, 1.2 V), in 40% of its time.
tran 5p 24n 0 20p

* sample the last two cycles as the source starts each edge
* Two cycles are read because a copy that cannot follow the input toggles X once
* every two cycles, and a single cycle then reads a full swing or a negative one
* depending on its phase.
meas tran high_1p_prior find v(x1) at=20.5n
meas tran low_1p_prior find v(x1) at=21.5n
meas tran high_1p_last find v(x1) at=22.5n
meas tran low_1p_last find v(x1) at=23.5n
meas tran high_5p_prior find v(x5) at=20.5n
meas tran low_5p_prior find v(x5) at=21.5n
meas tran high_5p_last find v(x5) at=22.5n
meas tran low_5p_last find v(x5) at=23.5n

define lesser(p, q) (p + q - abs(p - q)) / 2
define greater(p, q) (p + q + abs(p - q)) / 2

* take the least swing of both copies and cycles
let swing_prior = lesser(high_1p_prior - low_1p_prior, high_5p_prior - low_5p_prior)
let swing_last = lesser(high_1p_last - low_1p_last, high_5p_last - low_5p_last)
let swing = lesser(swing_prior, swing_last)

* take the largest level move between the loads
let move_prior = greater(abs(low_1p_prior - low_5p_prior), abs(high_1p_prior - high_5p_prior))
let move_last = greater(abs(low_1p_last - low_5p_last), abs(high_1p_last - high_5p_last))
let level_move = greater(move_prior, move_last)

* print no share where X does not swing
* A negative swing would give a negative share, which meets the bound by its
* sign alone, so the figure is left out there and the row fails for want of it.
echo "swing = $&swing"
if swing > 0
  let level_shift = level_move / swing
  echo "level_shift = $&level_shift"
else
  echo "level_shift is not given, because the least swing is $&swing V"
end
.endc

.end
