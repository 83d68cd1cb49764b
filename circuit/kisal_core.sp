.include kisal_bias.sp
.include kisal_ota.sp
.include kisal_comp.sp

.subckt kisal_core vin vss vref fb gate out isense
xbias vin vss nbias nlimit kisal_bias
xota vin vss vref fb gate nbias isense nlimit kisal_ota
xcomp gate out vss kisal_comp
.ends kisal_core
