.subckt kisal_pass vin gate out
* lvt for gate headroom at 5 mA when slow. At l 0.5 the device leaks past the 134 uA of light
* load at fs and 85 C, and the mirror leaves saturation, so l is 0.6. W 1300 um holds PSRR at
* slow and 85 C, where the device is near triode at 5 mA
xmpass out gate vin vin sky130_fd_pr__pfet_01v8_lvt w=1300 l=0.6 nf=100 ad=188.5 as=192.3 pd=1329 ps=1355.6

* WIRE ESTIMATE
* The gate wire from the core runs over the array's n-well, so it loads the gate to vin, not to ground.
cw1 gate vin 50f
.ends kisal_pass
