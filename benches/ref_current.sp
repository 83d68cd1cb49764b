KISAL reference supply current
.include ../circuit/kisal_ref.sp
.param vdd=1.8 code=16 enable=1

* SUPPLY, ENABLE AND TRIM
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
eenable en 0 vin 0 {enable}
etrim4 trim4 0 vin 0 {floor(code / 16)}
etrim3 trim3 0 vin 0 {floor(code / 8) - 2 * floor(code / 16)}
etrim2 trim2 0 vin 0 {floor(code / 4) - 2 * floor(code / 8)}
etrim1 trim1 0 vin 0 {floor(code / 2) - 2 * floor(code / 4)}
etrim0 trim0 0 vin 0 {code - 2 * floor(code / 2)}

* REFERENCE
xref vin 0 en trim4 trim3 trim2 trim1 trim0 vref kisal_ref

.control
set num_threads=1
save v(vref) v(xref.va) v(xref.vb) v(xref.ve2) i(vsupply)
tran 100n 100u
let ptat = v(xref.vb) - v(xref.ve2)
let balance = v(xref.va) - v(xref.vb)
meas tran vrest avg v(vref) from=90u to=100u
meas tran ptat_rest avg ptat from=90u to=100u
meas tran balance_rest avg balance from=90u to=100u
meas tran isupply avg i(vsupply) from=90u to=100u
let unit_ua = ptat_rest / 68.8e3 * 1e6
if unit_ua gt 0.5 and unit_ua lt 2 and abs(balance_rest) lt 10m
  let iq_ua = -isupply * 1e6
  print iq_ua unit_ua vrest
else
  echo "reference not alive: unit $&unit_ua uA, va - vb $&balance_rest V, vref $&vrest V"
end

* EN LOW
* the same start from 0 V with en held low; what flows is leakage
alterparam enable=0
reset
tran 100n 100u
meas tran ioff avg i(vsupply) from=90u to=100u
meas tran vref_off max v(vref) from=90u to=100u
let off_na = -ioff * 1e9
let vref_off_uv = vref_off * 1e6
print off_na vref_off_uv
.endc
.end
