KISAL enable low pulse, on-chip reference
.include ../circuit/kisal_ldo_ref.sp
.param vdd=1.8 iload=5m code=16 low=200n
.csparam low_time={low}

* SUPPLY AND ENABLE
* The supply comes up with en low, en rises at 20 us, and at 60 us it is low for a short pulse.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
venable en 0 pwl(0 0 20u 0 20.01u {vdd} 60u {vdd} 60.01u 0 {60.01u + low} 0 {60.02u + low} {vdd})

* TRIM CODE
* the code that the trim search chooses at tt, given by the row; bit 4 is the MSB
vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

* REGULATOR, RAIL AND RESISTIVE LOAD
* placed as in kisal_ldo_ref, so that signoff can rename probes into the extracted core
xref vin 0 en trim4 trim3 trim2 trim1 trim0 vref kisal_ref
xcore vin 0 vref fb gate vout isense en kisal_core
xpass vin gate vout isense kisal_pass
xdiv vout fb 0 kisal_divider
xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
rload vout 0 {1.35 / iload}

.control
set num_threads=1
save v(vout) v(vref) v(en)
tran 10n 100u
let back = 60.02u + low_time

* PEAKS
* before the pulse, and from its end to the end of the run
meas tran vref_end avg v(vref) from=55u to=60u
meas tran vend avg v(vout) from=95u to=100u
meas tran peak_v max v(vout) from=$&back to=100u
meas tran vref_peak max v(vref) from=$&back to=100u
let vref_over_pct = (vref_peak / vref_end - 1) * 100
print vref_over_pct
.endc
.end
