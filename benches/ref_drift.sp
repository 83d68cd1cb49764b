KISAL reference drift
.include ../circuit/kisal_ref.sp
.param vdd=1.8 code=16

* SUPPLY, ENABLE AND TRIM
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
eenable en 0 vin 0 1
* the trim register runs from vin, so its bits are vin or 0
etrim4 trim4 0 vin 0 {floor(code / 16)}
etrim3 trim3 0 vin 0 {floor(code / 8) - 2 * floor(code / 16)}
etrim2 trim2 0 vin 0 {floor(code / 4) - 2 * floor(code / 8)}
etrim1 trim1 0 vin 0 {floor(code / 2) - 2 * floor(code / 4)}
etrim0 trim0 0 vin 0 {code - 2 * floor(code / 2)}

* REFERENCE
xref vin 0 en trim4 trim3 trim2 trim1 trim0 vref kisal_ref

* Each temperature is a start-up of its own. The unit current is read across r1 (68.8 kohm at
* tt), and a live reference has it between 0.5 and 2 uA at every corner, with va = vb.
.control
set num_threads=1
save v(vref) v(xref.va) v(xref.vb) v(xref.ve2)
set dead = 0

option temp=-40
tran 100n 100u
meas tran vcold avg v(vref) from=90u to=100u
let ptat = v(xref.vb) - v(xref.ve2)
let balance = v(xref.va) - v(xref.vb)
meas tran ptat_cold avg ptat from=90u to=100u
meas tran balance_cold avg balance from=90u to=100u
let unit_ua = ptat_cold / 68.8e3 * 1e6
if unit_ua gt 0.5 and unit_ua lt 2 and abs(balance_cold) lt 10m
  set vref_m40 = "$&vcold"
else
  echo "reference not alive at -40 C: unit $&unit_ua uA, va - vb $&balance_cold V, vref $&vcold V"
  set dead = 1
end

option temp=27
tran 100n 100u
meas tran vroom avg v(vref) from=90u to=100u
let ptat = v(xref.vb) - v(xref.ve2)
let balance = v(xref.va) - v(xref.vb)
meas tran ptat_room avg ptat from=90u to=100u
meas tran balance_room avg balance from=90u to=100u
let unit_ua = ptat_room / 68.8e3 * 1e6
if unit_ua gt 0.5 and unit_ua lt 2 and abs(balance_room) lt 10m
  set vref_27 = "$&vroom"
else
  echo "reference not alive at 27 C: unit $&unit_ua uA, va - vb $&balance_room V, vref $&vroom V"
  set dead = 1
end

option temp=85
tran 100n 100u
meas tran vhot avg v(vref) from=90u to=100u
let ptat = v(xref.vb) - v(xref.ve2)
let balance = v(xref.va) - v(xref.vb)
meas tran ptat_hot avg ptat from=90u to=100u
meas tran balance_hot avg balance from=90u to=100u
let unit_ua = ptat_hot / 68.8e3 * 1e6
if unit_ua gt 0.5 and unit_ua lt 2 and abs(balance_hot) lt 10m
  set vref_85 = "$&vhot"
else
  echo "reference not alive at 85 C: unit $&unit_ua uA, va - vb $&balance_hot V, vref $&vhot V"
  set dead = 1
end

* A dead start at any temperature leaves drift_pct unprinted, so the row fails.
if $dead eq 0
  let vref_m40 = $vref_m40
  let vref_27 = $vref_27
  let vref_85 = $vref_85
  let drift_pct = max(abs(vref_m40 - vref_27), abs(vref_85 - vref_27)) / 0.9 * 100
  print vref_m40 vref_27 vref_85 drift_pct
end
.endc
.end
