* Supply energy of a partial swing

vvdd vdd 0 1.2
cload x 0 1p
.ic v(x)=0

* Charge the load through 1k and open once x passes 0.8 V
scharge vdd x 0 x swstop
.model swstop sw vt=-0.8 vh=0.001 ron=1k roff=1e12

.control
tran 10p 20n uic
meas tran charge integ i(vvdd) from=0 to=20n
meas tran final find v(x) at=20n
echo "swing load charge $&charge"
echo "swing load final $&final"
.endc
.end
