KISAL branch currents with en low
.include ../circuit/kisal_ldo.sp
.param vdd=1.8

* SUPPLY AND REFERENCE, EN LOW THROUGHOUT
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vreference reference 0 pwl(0 0 10u 0.9)
rreference reference vref 1k
venable en 0 0

* REGULATOR AND RAIL, NO LOAD
* The cells of kisal_ldo are placed here and connected as there, because signoff renames
* a probe into the extracted core only below an instance in the deck itself.
xcore vin 0 vref fb gate vout isense en kisal_core
xpass vin gate vout isense kisal_pass
xdiv vout fb 0 kisal_divider
xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* BRANCHES THAT EN OPENS
* Device currents exist only in the schematic view, so this deck runs with --schematic.
* Every figure is a drain current in A.
.save v(vout) i(vsupply)
+ @m.xcore.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xbias.xmlp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xbias.xmsp.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] @m.xcore.xbias.xmrp.msky130_fd_pr__pfet_01v8[id]
+ @m.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[id] @m.xcore.xota.xmb.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xota.xmld.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xota.xmlo.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xcore.xmep.msky130_fd_pr__pfet_01v8[id] @m.xcore.xmhold.msky130_fd_pr__pfet_01v8[id]
+ @m.xpass.xmpass.msky130_fd_pr__pfet_01v8_lvt[id] @m.xpass.xmsense.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
tran 10n 40u
meas tran vrest avg v(vout) from=35u to=40u
meas tran isupply avg i(vsupply) from=35u to=40u
meas tran bias_diode avg @m.xcore.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id] from=35u to=40u
meas tran bias_copy avg @m.xcore.xbias.xmpr.msky130_fd_pr__pfet_01v8_lvt[id] from=35u to=40u
meas tran limit_copy avg @m.xcore.xbias.xmlp.msky130_fd_pr__pfet_01v8_lvt[id] from=35u to=40u
meas tran startup_pullup avg @m.xcore.xbias.xmsp.msky130_fd_pr__pfet_01v8_lvt[id] from=35u to=40u
meas tran startup_injector avg @m.xcore.xbias.xmsu.msky130_fd_pr__nfet_01v8[id] from=35u to=40u
meas tran release_inverter avg @m.xcore.xbias.xmrp.msky130_fd_pr__pfet_01v8[id] from=35u to=40u
meas tran tail avg @m.xcore.xota.xmt.msky130_fd_pr__nfet_01v8[id] from=35u to=40u
meas tran boost avg @m.xcore.xota.xmb.msky130_fd_pr__nfet_01v8[id] from=35u to=40u
meas tran mirror_diode avg @m.xcore.xota.xmld.msky130_fd_pr__pfet_01v8_lvt[id] from=35u to=40u
meas tran mirror_out avg @m.xcore.xota.xmlo.msky130_fd_pr__pfet_01v8_lvt[id] from=35u to=40u
meas tran enable_inverter avg @m.xcore.xmep.msky130_fd_pr__pfet_01v8[id] from=35u to=40u
meas tran hold avg @m.xcore.xmhold.msky130_fd_pr__pfet_01v8[id] from=35u to=40u
meas tran pass avg @m.xpass.xmpass.msky130_fd_pr__pfet_01v8_lvt[id] from=35u to=40u
meas tran sense avg @m.xpass.xmsense.msky130_fd_pr__pfet_01v8_lvt[id] from=35u to=40u
.endc
.end
