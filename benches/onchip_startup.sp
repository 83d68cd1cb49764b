KISAL start-up, on-chip reference
.include ../circuit/kisal_ldo_ref.sp
.param vdd=1.8 iload=5m ramp=10u code=16
.csparam ramp_time={ramp}

* SUPPLY
* ramp from 0 V, 10 us unless a record asks for another
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vin 1

* TRIM CODE
* the code that the trim search chooses at tt, given by the row; bit 4 is the MSB
vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

* REGULATOR, RAIL AND RESISTIVE LOAD
* The cells of kisal_ldo_ref are placed here and connected as there, because signoff renames
* a probe into the extracted core only below an instance in the deck itself.
xref vin 0 vin trim4 trim3 trim2 trim1 trim0 vref kisal_ref
xcore vin 0 vref fb gate vout isense vin kisal_core
xpass vin gate vout isense kisal_pass
xdiv vout fb 0 kisal_divider
xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
* a resistor, since a current source would drive vout far below ground while vin is low
rload vout 0 {1.35 / iload}

.control
set num_threads=1
* 70 us after the ramp, so that the filter's bypass has ended at slow as well
let stop = ramp_time + 70u
let settled = stop - 5u
tran 10n $&stop
meas tran vend avg v(vout) from=$&settled to=$&stop
meas tran vdeg avg v(xcore.xbias.sdeg) from=$&settled to=$&stop
meas tran peak_v max v(vout)
meas tran vref_end avg v(vref) from=$&settled to=$&stop
meas tran vref_peak max v(vref)
let vref_over_pct = (vref_peak / vref_end - 1) * 100
let bias_ua = vdeg / 19.65e3 * 1e6

* FILTER BYPASS
* bypassb's last rise through half the supply ends the bypass, which must stay off to the end.
* vref then holds the tap's value with the switch's charge on it for seconds
let bypass_off = v(xref.bypassb) - v(vin) / 2
meas tran bypass_end when bypass_off=0 rise=last
meas tran bypass_least min bypass_off from=$&settled to=$&stop
meas tran tap_end avg v(xref.tap) from=$&settled to=$&stop
let bypass_end_us = bypass_end * 1e6
let filter_offset_uv = abs(vref_end - tap_end) * 1e6
if bypass_least gt 0
  print bypass_end_us filter_offset_uv
else
  echo "the filter's bypass is still on at the end of the run"
end
* A regulator that never comes up is written out too, so its settle time reads as
* the whole run and fails the row rather than voiding the run.
print bias_ua vend vref_over_pct
wrdata startup.txt v(vout)
.endc
.end
