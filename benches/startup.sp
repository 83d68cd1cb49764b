KISAL start-up
.include ../circuit/kisal_ldo.sp
.param vdd=1.8 iload=5m

* SUPPLY AND REFERENCE
* 10 us ramp from 0 V
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vreference reference 0 pwl(0 0 10u 0.9)
rreference reference vref 1k

* REGULATOR, RAIL AND RESISTIVE LOAD
* a resistor, since a current source would drive vout far below ground while vin is low
xdut vin 0 vref vout kisal_ldo
xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
rload vout 0 {1.35 / iload}

.control
set num_threads=1
tran 10n 60u
meas tran vend avg v(vout) from=55u to=60u
meas tran vdeg avg v(xdut.xcore.xbias.sdeg) from=55u to=60u
let bias_ua = vdeg / 19.65e3 * 1e6
* A regulator that never comes up is written out too, so its settle time reads as
* the whole run and fails the row rather than voiding the run.
print bias_ua vend
wrdata startup.txt v(vout)
.endc
.end
