KISAL reference trim
.include ../circuit/kisal_ref.sp
.param vdd=1.8 code=16

* SUPPLY, ENABLE AND TRIM
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
eenable en 0 vin 0 1
etrim4 trim4 0 vin 0 {floor(code / 16)}
etrim3 trim3 0 vin 0 {floor(code / 8) - 2 * floor(code / 16)}
etrim2 trim2 0 vin 0 {floor(code / 4) - 2 * floor(code / 8)}
etrim1 trim1 0 vin 0 {floor(code / 2) - 2 * floor(code / 4)}
etrim0 trim0 0 vin 0 {code - 2 * floor(code / 2)}

* REFERENCE
xref vin 0 en trim4 trim3 trim2 trim1 trim0 vref kisal_ref

* Every code is a start-up of its own, and the run keeps its mismatch across alterparam and
* reset. The vectors below are made before the first analysis, so they stay in the constant
* plot and collect the results of every run.
.control
set num_threads=1
save v(vref) v(xref.va) v(xref.vb) v(xref.ve2)
let vrefs = unitvec(32)
let dead = 0
let index = 0
while index lt 32
  alterparam code = $&index
  reset
  tran 100n 100u
  let last = length(v(vref)) - 1
  let vcode = v(vref)[last]
  let unit_ua = (v(xref.vb)[last] - v(xref.ve2)[last]) / 68.8e3 * 1e6
  let balance = v(xref.va)[last] - v(xref.vb)[last]
  if unit_ua gt 0.5 and unit_ua lt 2 and abs(balance) lt 10m
    let vrefs[index] = vcode
    echo "vref_code$&index = $&vcode"
  else
    echo "reference not alive at code $&index: unit $&unit_ua uA, va - vb $&balance V, vref $&vcode V"
    let dead = 1
  end
  let index = index + 1
end

* A dead start at any code leaves the figures unprinted, so the rows fail.
if dead eq 0
  let steps = vrefs[1,31] - vrefs[0,30]
  let monotonic = vecmin(steps) gt 0
  let step_mv = (vrefs[31] - vrefs[0]) / 31 * 1e3
  let step_min_mv = vecmin(steps) * 1e3
  let step_max_mv = vecmax(steps) * 1e3
  let down_pct = (vrefs[16] - vrefs[0]) / vrefs[16] * 100
  let up_pct = (vrefs[31] - vrefs[16]) / vrefs[16] * 100
  let ref_range_pct = (vrefs[31] - vrefs[0]) / vrefs[16] * 100
  print monotonic step_mv step_min_mv step_max_mv down_pct up_pct ref_range_pct
end
.endc
.end
