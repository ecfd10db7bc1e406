* Clamp diode discharging an idle 1 pF line

* Run beside a copy of the kit's .spiceinit, with PDK=ihp-sg13g2. Swap mos_tt
* and 25 for mos_ss and 125 to get the slow corner.
.lib cornerMOSlv.lib mos_tt
.temp 25
xd x x 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
c1 x 0 1p
.ic v(x)=0.6
.control
tran 1n 100u uic
meas tran v10n find v(x) at=10n
meas tran v35n find v(x) at=35n
meas tran v1u find v(x) at=1u
meas tran v35u find v(x) at=35u
meas tran v100u find v(x) at=100u
.endc
.end
