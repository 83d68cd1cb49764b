KISAL divider ratio error

* OUTPUT
* The rail rises from 0 V to its 1.35 V set point in 10 us and is then held, as the pass device
* would drive it, so that the lead capacitor has settled when the ratio is read.
vout vout 0 pwl(0 0 10u 1.35)

* DIVIDER
* placed and connected as in kisal_ldo, with vss on ground
xdiv vout fb 0 kisal_divider

.control
set num_threads=1
tran 10n 20u
* SETTLED LEVELS
* A failed measure keeps the value set here, which the check below refuses.
let vo = 0
let vf = 0
meas tran vo avg v(vout) from=19u to=20u
meas tran vf avg v(fb) from=19u to=20u
if vo gt 1.3 and vf gt 0.6 and vf lt vo
  let ratio = vf / vo
  let ratio_error_ppm = abs(ratio - 2 / 3) * 1e6
  print ratio ratio_error_ppm
else
  echo "divider ratio not measured: vout $&vo V, fb $&vf V"
end
.endc
.end
