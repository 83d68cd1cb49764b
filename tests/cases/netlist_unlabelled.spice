* The cells of bench droop
* kisal_core
.subckt kisal_core vin vss vref fb gate out
X0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X1 xbias_pbias nbias a_n1250_340# vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X2 a_n1250_340# vss vss sky130_fd_pr__res_high_po_1p41 l=84
X3 xbias_pbias xbias_pbias vin vin sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X4 gate vref xota_tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X5 xota_diode fb xota_tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X6 xcomp_mid out sky130_fd_pr__cap_mim_m3_1 w=67 l=67
X7 gate xcomp_mid vss sky130_fd_pr__res_high_po_1p41 l=9
C0 a_n1250_340# vss 3.41f
C1 gate out 1.27f
C2 xcomp_mid vss 96.3f
.ends

* kisal_pass
.subckt kisal_pass vin gate out
xmpass out gate vin vin sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6
cw1 gate vin 50f
.ends kisal_pass
