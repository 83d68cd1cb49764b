KISAL supply rejection, on-chip reference
.include ../circuit/kisal_ldo_ref.sp
.param vdd=1.8 code=16

* SUPPLY
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
rsupply supply vin 1

* TRIM CODE
* the code that the trim search chooses at tt, given by the row; bit 4 is the MSB
vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

* REGULATOR AND RAIL
* The cells of kisal_ldo_ref are placed here and connected as there, because signoff renames
* a probe into the extracted core only below an instance in the deck itself.
xref vin 0 vin trim4 trim3 trim2 trim1 trim0 vref kisal_ref
xcore vin 0 vref fb gate vout isense vin kisal_core
xpass vin gate vout isense kisal_pass
xdiv vout fb 0 kisal_divider
xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* LOAD
iload vout 0 dc 5m pwl(0 0 20u 0 20.1u 5m)

* BIAS GUESSED AT ZERO CURRENT
* The operating point of the AC run starts from the zero-current state, so only a
* start-up branch that acts statically leads it to the live solution.
.nodeset v(xcore.nbias)=0 v(xcore.xbias.pbias)={vdd} v(xcore.xbias.sdeg)=0

.control
set num_threads=1
tran 10n 30u
meas tran vstart avg v(vout) from=28u to=30u
let started = abs(vstart - 1.35) lt 0.0405
op
let vrest = v(vout)
let bias_ua = v(xcore.xbias.sdeg) / 19.65e3 * 1e6
let pass_gm = @m.xpass.xmpass.msky130_fd_pr__pfet_01v8_lvt[gm]
let pass_gds = @m.xpass.xmpass.msky130_fd_pr__pfet_01v8_lvt[gds]
let pass_gm_gds = pass_gm / pass_gds
let alive = tran1.started and abs(vrest - 1.35) lt 0.0405 and bias_ua gt 1 and bias_ua lt 10
if alive
  print vrest bias_ua pass_gm_gds
  ac dec 20 100 100meg
  let rejection = -db(v(vout) / v(supply))
  meas ac psrr_db find rejection at=10k
  meas ac psrr_100k_db find rejection at=100k
  meas ac psrr_1meg_db find rejection at=1meg
  set wr_vecnames
  wrdata psrr.txt rejection
else
  echo "regulator not alive: vout $&tran1.vstart V after start-up, $&vrest V at the operating point, bias $&bias_ua uA"
end
.endc
.end
