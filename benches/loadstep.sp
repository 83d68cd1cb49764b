KISAL load step, 50 uA to 5 mA and back
.include ../circuit/kisal_ldo.sp
.param vdd=1.8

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
* zero while vin ramps, 50 uA from 20 us, then 4.95 mA edges of 24.75 ns (0.2 mA/ns) at 40 and 60 us
vsense vout load 0
iload load 0 pwl(0 0 20u 0 20.1u 50u 40u 50u 40.02475u 5m 60u 5m 60.02475u 50u 80u 50u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(gate) i(vsense) v(supply) v(xcore.xbias.sdeg)
tran 1n 80u 30u 1n

* LEVELS AND PEAKS
meas tran vlight avg v(vout) from=38u to=40u
meas tran vheavy avg v(vout) from=58u to=60u
meas tran vlowest min v(vout) from=40u to=60u
meas tran vhighest max v(vout) from=60u to=80u
meas tran vdeg avg v(xcore.xbias.sdeg) from=38u to=40u

* ALIVE CHECK
* The bias current comes from the drop on rs at its nominal 19.65 kohm. The waveform is
* written only for a live bias, so that the settling times of a dead regulator fail.
let bias_ua = vdeg / 19.65e3 * 1e6
let alive = bias_ua gt 1 and bias_ua lt 10
if alive
  let dip_mv = (vlight - vlowest) * 1e3
  let lift_mv = (vhighest - vheavy) * 1e3
  print dip_mv lift_mv vlight vheavy bias_ua
  wrdata loadstep.txt v(vout) i(vsense) v(gate)
else
  echo "bias not alive: $&bias_ua uA, vout $&vlight V"
end
.endc
.end
