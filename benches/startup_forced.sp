KISAL start-up from a forced-off bias
.include ../circuit/kisal_ldo.sp
.param vdd=1.8 iload=5m

* SUPPLY AND REFERENCE, ALREADY UP
vsupply supply 0 {vdd}
rsupply supply vin 1
vreference reference 0 0.9
rreference reference vref 1k

* REGULATOR, RAIL AND RESISTIVE LOAD
* The cells of kisal_ldo are placed here and connected as there, because signoff renames
* a probe into the extracted core only below an instance in the deck itself.
xcore vin 0 vref fb gate vout isense vin kisal_core
xpass vin gate vout isense kisal_pass
xdiv vout fb 0 kisal_divider
xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
rload vout 0 {1.35 / iload}

* BIAS HELD AT ZERO CURRENT, PASS OFF
* released at t = 0, so only the start-up branch can bring it up
.ic v(xcore.nbias)=0 v(xcore.xbias.pbias)={vdd} v(xcore.xbias.sdeg)=0
+ v(gate)={vdd} v(vout)=0

.control
set num_threads=1
tran 10n 50u
meas tran vend avg v(vout) from=45u to=50u
meas tran vdeg avg v(xcore.xbias.sdeg) from=45u to=50u
let bias_ua = vdeg / 19.65e3 * 1e6
* A regulator that never comes up is written out too, so its settle time reads as
* the whole run and fails the row rather than voiding the run.
print bias_ua vend
wrdata startup.txt v(vout)
.endc
.end
