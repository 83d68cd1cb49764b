KISAL quiescent current, on-chip reference
.include ../circuit/kisal_ldo_ref.sp
.param vdd=1.8 code=16

* SUPPLY
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1

* TRIM CODE
* the code that the trim search chooses at tt, given by the row; bit 4 is the MSB
vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

* REGULATOR AND RAIL, NO LOAD
* The cells of kisal_ldo_ref are placed here and connected as there, because signoff renames
* a probe into the extracted core only below an instance in the deck itself.
xref vin 0 vin trim4 trim3 trim2 trim1 trim0 vref kisal_ref
xcore vin 0 vref fb gate vout isense vin kisal_core
xpass vin gate vout isense kisal_pass
xdiv vout fb 0 kisal_divider
xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

.control
set num_threads=1
tran 10n 60u
meas tran vrest avg v(vout) from=50u to=60u
meas tran vdeg avg v(xcore.xbias.sdeg) from=50u to=60u
meas tran isupply avg i(vsupply) from=50u to=60u
let bias_ua = vdeg / 19.65e3 * 1e6
let alive = abs(vrest - 1.35) lt 0.0405 and bias_ua gt 1 and bias_ua lt 10
if alive
  let iq_ua = -isupply * 1e6
  print iq_ua bias_ua
else
  echo "regulator not alive: vout $&vrest V, bias $&bias_ua uA"
end
.endc
.end
