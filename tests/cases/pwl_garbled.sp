Iload vout vss PWL(
+ 0.000000000000e+00 2.000000000000e-03
+ 1.000000000000e-09 2.2OO000000000e-03
+ 2.500000000000e-06 4.000000000000e-03
+ )
