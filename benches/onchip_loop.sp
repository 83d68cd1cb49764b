KISAL loop gain at the pass gate, on-chip reference
.include ../circuit/kisal_ldo_ref.sp
.param vdd=1.8 iload=5m code=16

* SUPPLY
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vin 1

* TRIM CODE
* the code that the trim search chooses at tt, given by the row; bit 4 is the MSB
vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

* REGULATOR, OPENED AT THE PASS GATE
* the probe sits between the core, which holds the amplifier and Cc, and the pass
* device, so both the main loop and the local Miller loop pass through it
xref vin 0 vin trim4 trim3 trim2 trim1 trim0 vref kisal_ref
xcore vin 0 vref fb drive vout isense vin kisal_core
vprobe gate drive dc 0 ac 0
iprobe 0 drive dc 0 ac 0
xpass vin gate vout isense kisal_pass
xdiv vout fb 0 kisal_divider
xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* LOAD
* zero until vin is up; the operating point of the AC runs takes the dc value
iload vout 0 dc {iload} pwl(0 0 20u 0 20.1u {iload})

* BIAS GUESSED AT ZERO CURRENT
* The operating point of the AC runs starts from the zero-current state, so only a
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
  * VOLTAGE INJECTION
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 100 1g
  * CURRENT INJECTION
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 100 1g
  wrdata loop.txt real(ac1.v(drive)) imag(ac1.v(drive)) real(ac2.i(vprobe)) imag(ac2.i(vprobe))
else
  echo "regulator not alive: vout $&tran1.vstart V after start-up, $&vrest V at the operating point, bias $&bias_ua uA"
end
.endc
.end
