Iload vout vss PWL(
+ 0.000000000000e+00 2.000000000000e-03
+ 1.000000000000e-09 2.200000000000e-03
