KISAL reference against temperature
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

* Each temperature is a start-up of its own, as in the drift bench. The unit current is read
* across r1 (68.8 kohm at tt).
.control
set num_threads=1
save v(vref) v(xref.vb) v(xref.ve2)
set dead = 0
shell rm -f ref_temperature.txt
foreach celsius -40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85
  option temp=$celsius
  tran 100n 100u
  meas tran vsettled avg v(vref) from=90u to=100u
  let delta_vbe = v(xref.vb) - v(xref.ve2)
  meas tran ptat avg delta_vbe from=90u to=100u
  let unit_ua = ptat / 68.8e3 * 1e6
  if unit_ua gt 0.5 and unit_ua lt 2
    echo $celsius $&vsettled >> ref_temperature.txt
  else
    echo "reference not alive at $celsius C: unit $&unit_ua uA, vref $&vsettled V"
    set dead = 1
  end
end
* A dead start at any temperature leaves the file short, and its reader refuses it.
if $dead eq 0
  echo "temperatures = 11"
end
.endc
.end
