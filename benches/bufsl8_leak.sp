* iv_bufsl_8 standby leakage against sg13g2_buf_8, both states of A

.include sg13g2_stdcell.spice

vss vss 0 0
va0 a0 0 0
va1 a1 0 {vdd}
vsleep sleep 0 {vdd}

* give each cell and input state a supply of its own
vsleep0 vs0 0 {vdd}
vsleep1 vs1 0 {vdd}
vkit0 vk0 0 {vdd}
vkit1 vk1 0 {vdd}
xsleep0 xs0 a0 sleep vs0 vss iv_bufsl_8
xsleep1 xs1 a1 sleep vs1 vss iv_bufsl_8
xkit0 xk0 a0 vk0 vss sg13g2_buf_8
xkit1 xk1 a1 vk1 vss sg13g2_buf_8

.control
op

* compare the leakage of each cell averaged over both states of A, as a cell's leakage power
* in Liberty is, because A is arbitrary in standby
let sleep0 = -i(vsleep0)
let sleep1 = -i(vsleep1)
let kit0 = -i(vkit0)
let kit1 = -i(vkit1)
let ratio_8 = (sleep0 + sleep1) / (kit0 + kit1)
echo "ratio_8 = $&ratio_8"
.endc

.end
