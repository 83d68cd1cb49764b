.include kisal_core.sp
.include kisal_pass.sp
.include kisal_divider.sp
.include kisal_ref.sp

.subckt kisal_ldo_ref vin vss vout en trim4 trim3 trim2 trim1 trim0
xref vin vss en trim4 trim3 trim2 trim1 trim0 vref kisal_ref
xcore vin vss vref fb gate vout isense en kisal_core
xpass vin gate vout isense kisal_pass
xdiv vout fb vss kisal_divider
.ends kisal_ldo_ref
