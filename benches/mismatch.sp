KISAL output error under mismatch
.include ../circuit/kisal_ldo.sp
.param vdd=1.8 iload=5m

* SUPPLY AND REFERENCE
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vreference reference 0 pwl(0 0 10u 0.9)
rreference reference vref 1k

* REGULATOR AND RAIL
* The cells of kisal_ldo are placed here and connected as there, because signoff renames
* a probe into the extracted core only below an instance in the deck itself.
xcore vin 0 vref fb gate vout isense vin kisal_core
xpass vin gate vout isense kisal_pass
xdiv vout fb 0 kisal_divider
xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* LOAD
iload vout 0 pwl(0 0 20u 0 20.1u {iload})

.control
set num_threads=1
tran 10n 40u
meas tran vrest avg v(vout) from=38u to=40u
meas tran vdeg avg v(xcore.xbias.sdeg) from=38u to=40u
* A sample out of the band must count as a miss, so only the bias is checked here.
* A sample whose bias never started counts as a miss too.
let bias_ua = vdeg / 19.65e3 * 1e6
let error_pct = (vrest - 1.35) / 1.35 * 100
let in_band = abs(vrest - 1.35) lt 0.0405 and bias_ua gt 1 and bias_ua lt 10
print in_band error_pct bias_ua
.endc
.end
