KISAL reference supply rejection
.include ../circuit/kisal_ref.sp
.param vdd=1.8 code=16

* SUPPLY, ENABLE AND TRIM
* en and the trim bits follow vin, as the enable and the trim register run from it
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd}) ac 1
rsupply supply vin 1
eenable en 0 vin 0 1
etrim4 trim4 0 vin 0 {floor(code / 16)}
etrim3 trim3 0 vin 0 {floor(code / 8) - 2 * floor(code / 16)}
etrim2 trim2 0 vin 0 {floor(code / 4) - 2 * floor(code / 8)}
etrim1 trim1 0 vin 0 {floor(code / 2) - 2 * floor(code / 4)}
etrim0 trim0 0 vin 0 {code - 2 * floor(code / 2)}

* REFERENCE
xref vin 0 en trim4 trim3 trim2 trim1 trim0 vref kisal_ref

* ZERO-CURRENT GUESS
* The operating point of the AC run starts from the dead state, so only a start-up that acts
* statically leads it to the live solution.
.nodeset v(xref.pgate)={vdd} v(xref.nbias)=0 v(xref.va)=0 v(xref.vb)=0 v(vref)=0

.control
set num_threads=1
save v(vref) v(supply) v(xref.va) v(xref.vb) v(xref.ve2)
tran 100n 100u
let ptat = v(xref.vb) - v(xref.ve2)
let balance = v(xref.va) - v(xref.vb)
meas tran vstart avg v(vref) from=90u to=100u
meas tran ptat_start avg ptat from=90u to=100u
meas tran balance_start avg balance from=90u to=100u
let started = ptat_start gt 26m and ptat_start lt 104m and abs(balance_start) lt 10m
op
let vrest = v(vref)
let unit_ua = (v(xref.vb) - v(xref.ve2)) / 68.8e3 * 1e6
let balance_op = v(xref.va) - v(xref.vb)
let alive = tran1.started and unit_ua gt 0.5 and unit_ua lt 2 and abs(balance_op) lt 10m and abs(vrest - tran1.vstart) lt 1m
if alive
  print vrest unit_ua
  ac dec 20 10 10meg
  let rejection = -db(v(vref) / v(supply))
  meas ac psrr_db find rejection at=10k
  meas ac psrr_100_db find rejection at=100
  meas ac psrr_100k_db find rejection at=100k
  meas ac psrr_1meg_db find rejection at=1meg
else
  echo "reference not alive: vref $&tran1.vstart V after start-up, $&vrest V at the operating point, unit $&unit_ua uA"
end
.endc
.end
