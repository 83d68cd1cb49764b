KISAL supply step, 1.62 V to 1.98 V and back
.include ../circuit/kisal_ldo.sp
.param vdd=1.8 iload=5m

* SUPPLY AND REFERENCE
* The regulator starts from the corner's own supply as in the other benches, and vin then
* moves to 1.62 V by 30 us, so that the step spans the whole input range at every corner.
vsupply supply 0 pwl(0 0 10u {vdd} 20u {vdd} 30u 1.62 40u 1.62 41u 1.98 60u 1.98 61u 1.62 80u 1.62)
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
* zero while vin ramps
iload vout 0 pwl(0 0 20u 0 20.1u {iload} 80u {iload})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(gate) v(supply) v(xcore.xbias.sdeg)
tran 1n 80u 30u 1n

* LEVELS AND PEAKS
meas tran vlow avg v(vout) from=38u to=40u
meas tran vhigh avg v(vout) from=58u to=60u
meas tran vhighest max v(vout) from=40u to=60u
meas tran vlowest min v(vout) from=60u to=80u
meas tran vdeg avg v(xcore.xbias.sdeg) from=38u to=40u

* ALIVE CHECK
* The bias current comes from the drop on rs at its nominal 19.65 kohm. The waveform is
* written only for a live bias, so that the settling times of a dead regulator fail.
let bias_ua = vdeg / 19.65e3 * 1e6
let alive = bias_ua gt 1 and bias_ua lt 10
if alive
  let lift_mv = (vhighest - vlow) * 1e3
  let dip_mv = (vhigh - vlowest) * 1e3
  print lift_mv dip_mv vlow vhigh bias_ua
  wrdata supplystep.txt v(vout) v(supply) v(gate)
else
  echo "bias not alive: $&bias_ua uA, vout $&vlow V"
end
.endc
.end
