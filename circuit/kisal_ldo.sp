.include kisal_core.sp
.include kisal_pass.sp
.include kisal_divider.sp

.subckt kisal_ldo vin vss vref vout en
xcore vin vss vref fb gate vout isense en kisal_core
xpass vin gate vout isense kisal_pass
xdiv vout fb vss kisal_divider
.ends kisal_ldo
