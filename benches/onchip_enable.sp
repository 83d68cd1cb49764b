KISAL enable and discharge, on-chip reference
.include ../circuit/kisal_ldo_ref.sp
.param vdd=1.8 iload=5m code=16

* SUPPLY AND ENABLE
* The supply comes up with en low, en rises at 20 us and falls at 60 us.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
venable en 0 pwl(0 0 20u 0 20.01u {vdd} 60u {vdd} 60.01u 0)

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
xref vin 0 en trim4 trim3 trim2 trim1 trim0 vref kisal_ref
xcore vin 0 vref fb gate vout isense en kisal_core
xpass vin gate vout isense kisal_pass
xdiv vout fb 0 kisal_divider
xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
* iload = 0 leaves the rail unloaded
rload vout 0 {1.35 / max(iload, 1p)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(vin) v(gate) v(vref) v(xcore.xbias.sdeg) i(vsupply)
tran 10n 100u
meas tran vdeg avg v(xcore.xbias.sdeg) from=55u to=60u
meas tran isupply avg i(vsupply) from=95u to=100u
meas tran vref_end avg v(vref) from=55u to=60u
meas tran vref_peak max v(vref) from=20u to=60u
let vref_over_pct = (vref_peak / vref_end - 1) * 100
let bias_ua = vdeg / 19.65e3 * 1e6
let shutdown_ua = -isupply * 1e6
print bias_ua shutdown_ua vref_over_pct
wrdata enable.txt v(vout) v(en) v(vin) v(gate) i(vsupply)
.endc
.end
