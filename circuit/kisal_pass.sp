.subckt kisal_pass vin gate out
* lvt for gate headroom at 5 mA when slow. At l 0.35 it leaks more than the 120 uA
* minimum load at fast, so l is 0.5. 1000 um keeps gm/gds near 6 at 5 mA, 270 mV, slow
xmpass out gate vin vin sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6

* WIRE ESTIMATE
* The gate wire from the core runs over the array's n-well, so it loads the gate to vin, not to ground.
cw1 gate vin 50f
.ends kisal_pass
