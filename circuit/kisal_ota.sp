.subckt kisal_ota vin vss inp inn out nbias
* PAIR
* copies of the bias unit at the same current density, so gm tracks 1/rs
* four units a side, 11 uA each
xmp out inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmn diode inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* TAIL
* eight bias units, 22 uA; near 0.1 V of Vdsat for the 0.2 V tail at slow and cold
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* MIRROR LOAD
* W/L 20 keeps Vdsat low so the gate reaches vin - 0.13 V; WL 80 um2 for offset
xmld diode diode vin vin sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmlo out diode vin vin sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* DUMMIES
* end fingers of the two pair rows, one unit finger each: gate on vss, drain and source on the end strip
xmdo1 out vss out vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdo2 out vss out vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdd1 diode vss diode vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdd2 diode vss diode vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends kisal_ota
