KISAL output noise, on-chip reference
.include ../circuit/kisal_ldo_ref.sp
.param vdd=1.8 iload=5m code=16

* KLU gives wrong .noise results in this ngspice, so the sparse solver is named here.
.options sparse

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
iload vout 0 dc {iload} pwl(0 0 20u 0 20.1u {iload})

* BIAS GUESSED AT ZERO CURRENT
* The operating point of the noise runs starts from the zero-current state, so only a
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
let alive = tran1.started and abs(vrest - 1.35) lt 0.0405 and bias_ua gt 1 and bias_ua lt 10
if alive
  print vrest bias_ua

  * DENSITY
  * 20 points a decade from 10 Hz put 1 kHz and 100 kHz on points 40 and 80
  noise v(vout) vsupply dec 20 10 10meg
  setplot noise1
  let density = onoise_spectrum
  let on_grid = abs(frequency[40] / 1k - 1) lt 1e-6 and abs(frequency[80] / 100k - 1) lt 1e-6
  if on_grid
    let density_10_nv = density[0] * 1e9
    let density_1k_nv = density[40] * 1e9
    let density_100k_nv = density[80] * 1e9
    print density_10_nv density_1k_nv density_100k_nv
  else
    echo "noise grid misses 1 kHz or 100 kHz"
  end
  set wr_singlescale
  set wr_vecnames
  wrdata noise.txt density

  * INTEGRATED FROM 10 HZ TO 100 KHZ
  * One summary point a decade lists every device's share, the pseudo-resistor's included.
  noise v(vout) vsupply dec 20 10 100k 1
  let integrated_uv = noise4.onoise_total * 1e6
  print integrated_uv
  set filetype=ascii
  write noise_totals.raw

  * REFERENCE BEFORE AND AFTER THE FILTER
  noise v(xref.tap) vsupply dec 20 10 100k 1
  noise v(vref) vsupply dec 20 10 100k 1
  let tap_uv = noise6.onoise_total * 1e6
  let vref_uv = noise8.onoise_total * 1e6
  print tap_uv vref_uv

  * FILTER OFFSET
  * The pair's gate draws nothing, so any leakage into vref flows through the pseudo-resistor.
  let filter_offset_uv = abs(op1.v(vref) - op1.v(xref.tap)) * 1e6
  print filter_offset_uv
else
  echo "regulator not alive: vout $&tran1.vstart V after start-up, $&vrest V at the operating point, bias $&bias_ua uA"
end
.endc
.end
