* The cells of bench droop
* kisal_core
.subckt kisal_bias vin vss nbias
xmref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmk pbias nbias sdeg vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xrs sdeg vss vss sky130_fd_pr__res_high_po w=1.41 l=84
xmpd pbias pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpr nbias pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmsp kick vss vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmss kick nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsu pbias kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw1 nbias vss 10f
cw2 pbias vss 5f
.ends kisal_bias

.subckt kisal_ota vin vss inp inn out nbias
xmp out inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmn diode inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmld diode diode vin vin sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmlo out diode vin vin sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
cw1 tail vss 5f
cw2 diode vss 5f
cw3 out vss 10f
.ends kisal_ota

.subckt kisal_comp gate out vss
xcc mid out sky130_fd_pr__cap_mim_m3_1 w=67 l=67
xrz gate mid vss sky130_fd_pr__res_high_po w=1.41 l=9
.ends kisal_comp

.subckt kisal_core vin vss vref fb gate out
xbias vin vss nbias kisal_bias
xota vin vss vref fb gate nbias kisal_ota
xcomp gate out vss kisal_comp
.ends kisal_core

* kisal_pass
.subckt kisal_pass vin gate out
xmpass out gate vin vin sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6
.ends kisal_pass

* kisal_divider
.subckt kisal_divider out fb vss
xrtop out fb vss sky130_fd_pr__res_high_po w=1.41 l=22
xrbot1 fb mid vss sky130_fd_pr__res_high_po w=1.41 l=22
xrbot2 mid vss vss sky130_fd_pr__res_high_po w=1.41 l=22
xrdum1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=22
xrdum2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=22
cw1 fb vss 10f
.ends kisal_divider
