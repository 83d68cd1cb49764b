.include kisal_bias.sp
.include kisal_ota.sp
.include kisal_comp.sp

.subckt kisal_core vin vss vref fb gate out isense en
xbias vin vss nbias nlimit en enb release kisal_bias
xota vin vss vref fb gate nbias isense nlimit kisal_ota
xcomp gate out vss kisal_comp

* ENABLE
xmen enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmep enb en vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE HOLD
* must carry the 9.4 pF of Cc and the pass device's gate with a 100 ns supply ramp, about 0.3 mA
xmhold gate release vin vin sky130_fd_pr__pfet_01v8 w=40 l=0.3 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* DISCHARGE
* about 1 kohm at slow and cold, so the lvt pass device's leakage at fast and 85 C leaves the
* rail under 0.1 V; l 0.5 keeps its own leakage with en high in the nanoamps
xmdis out enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kisal_core
