.subckt kisal_pass vin gate out isense
* lvt for gate headroom at 5 mA when slow. At l 0.5 the device leaks past the 134 uA of light
* load at fs and 85 C, and the mirror leaves saturation, so l is 0.6. W 1300 um holds PSRR at
* slow and 85 C, where the device is near triode at 5 mA
xmpass out gate vin vin sky130_fd_pr__pfet_01v8_lvt w=1300 l=0.6 nf=100 ad=188.5 as=192.3 pd=1329 ps=1355.6

* SENSE
* 1/1000 of the pass device at its L, on its gate and source; its drain sits near an NMOS Vgs,
* so it reads up to about 1.5 times high where the pass device is near triode
xmsense isense gate vin vin sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.6 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* WIRE ESTIMATE
* The gate wire from the core runs over the array's n-well, so it loads the gate to vin, not to ground.
cw1 gate vin 50f
.ends kisal_pass
