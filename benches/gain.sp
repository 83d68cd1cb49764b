KISAL error amplifier gain into the pass gate
.include ../circuit/kisal_ldo.sp
.param vdd=1.8 iload=5m

* SUPPLY AND REFERENCE
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vin 1
vreference reference 0 dc 0.9 pwl(0 0 10u 0.9) ac 1
rreference reference vref 1k

* REGULATOR AND RAIL
* The loop stays closed, so the pass device and divider set the amplifier's operating
* point and load its output exactly as in the regulator.
xcore vin 0 vref fb gate vout isense vin kisal_core
xpass vin gate vout isense kisal_pass
xdiv vout fb 0 kisal_divider
xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* LOAD
iload vout 0 dc {iload} pwl(0 0 20u 0 20.1u {iload})

* BIAS GUESSED AT ZERO CURRENT
.nodeset v(xcore.nbias)=0 v(xcore.xbias.pbias)={vdd} v(xcore.xbias.sdeg)=0

.control
set num_threads=1
tran 10n 30u
meas tran vstart avg v(vout) from=28u to=30u
let started = abs(vstart - 1.35) lt 0.0405
op
let vrest = v(vout)
let gate_vsg = v(vin) - v(gate)
let bias_ua = v(xcore.xbias.sdeg) / 19.65e3 * 1e6
let alive = tran1.started and abs(vrest - 1.35) lt 0.0405 and bias_ua gt 1 and bias_ua lt 10
if alive
  print vrest bias_ua gate_vsg
  * GAIN FROM THE PAIR'S INPUTS TO THE GATE
  * The input difference is what is left of the reference step inside the loop.
  ac dec 10 1 1k
  let amplifier = db(v(gate) / (v(vref) - v(fb)))
  meas ac gain_db find amplifier at=10
else
  echo "regulator not alive: vout $&tran1.vstart V after start-up, $&vrest V at the operating point, bias $&bias_ua uA"
end
.endc
.end
