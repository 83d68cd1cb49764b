KISAL load regulation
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

* LOAD STAIRCASE
* zero while vin ramps, then 50 uA to 5 mA with 100 ns edges
iload vout 0 pwl(0 0 30u 0 30.1u 50u 40u 50u 40.1u 0.5m 50u 0.5m 50.1u 1m 60u 1m 60.1u 2m
+ 70u 2m 70.1u 3m 80u 3m 80.1u 4m 90u 4m 90.1u 5m 100u 5m)

.control
set num_threads=1
tran 10n 100u
* SETTLED LEVELS
meas tran v50u avg v(vout) from=38u to=40u
meas tran v500u avg v(vout) from=48u to=50u
meas tran v1m avg v(vout) from=58u to=60u
meas tran v2m avg v(vout) from=68u to=70u
meas tran v3m avg v(vout) from=78u to=80u
meas tran v4m avg v(vout) from=88u to=90u
meas tran v5m avg v(vout) from=98u to=100u
meas tran vdeg avg v(xcore.xbias.sdeg) from=38u to=40u
* AMPLIFIER HEADROOM
let mirror_vsd = v(vin) - v(gate)
let pair_vds = v(gate) - v(xcore.xota.tail)
meas tran mirror_vsd_50u avg mirror_vsd from=38u to=40u
meas tran mirror_vsd_5m avg mirror_vsd from=98u to=100u
meas tran pair_vds_50u avg pair_vds from=38u to=40u
meas tran pair_vds_5m avg pair_vds from=98u to=100u
* ALIVE CHECK
* Only the bias is checked, so that an output outside the band is printed as the miss it is.
* The bias current comes from the drop on rs at its nominal 19.65 kohm.
let bias_ua = vdeg / 19.65e3 * 1e6
let alive = bias_ua gt 1 and bias_ua lt 10
if alive
  let errors = abs(vector(7))
  let errors[0] = abs(v50u - 1.35)
  let errors[1] = abs(v500u - 1.35)
  let errors[2] = abs(v1m - 1.35)
  let errors[3] = abs(v2m - 1.35)
  let errors[4] = abs(v3m - 1.35)
  let errors[5] = abs(v4m - 1.35)
  let errors[6] = abs(v5m - 1.35)
  let error_pct = vecmax(errors) / 1.35 * 100
  print error_pct bias_ua
else
  echo "bias not alive: $&bias_ua uA, vout $&v50u V"
end
.endc
.end
