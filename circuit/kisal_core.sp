.include kisal_bias.sp
.include kisal_ota.sp
.include kisal_comp.sp

.subckt kisal_core vin vss vref fb gate out
xbias vin vss nbias kisal_bias
xota vin vss vref fb gate nbias kisal_ota
xcomp gate out vss kisal_comp
.ends kisal_core
