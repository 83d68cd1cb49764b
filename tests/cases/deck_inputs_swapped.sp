KISAL load regulation with the amplifier inputs swapped
.include ../circuit/kisal_ldo.sp
.param vdd=1.8

* SUPPLY AND REFERENCE
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 1
vreference reference 0 pwl(0 0 10u 0.9)
rreference reference vref 1k

* REGULATOR AND RAIL
xcore vin 0 fb vref gate vout isense vin kisal_core
xpass vin gate vout isense kisal_pass
xdiv vout fb 0 kisal_divider
xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* LOAD
iload vout 0 pwl(0 0 30u 0 30.1u 5m)

.control
set num_threads=1
tran 10n 40u
meas tran vrest avg v(vout) from=38u to=40u
.endc
.end
