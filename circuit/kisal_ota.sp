.subckt kisal_ota vin vss inp inn out nbias isense nlimit
* PAIR
* copies of the bias unit at the same current density, so gm tracks 1/rs
* four units a side, 5.5 uA each at rest
xmp outx inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmn diodex inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* SELF-CASCODE
* upper halves on the pair's own gate. W/L four times the lower one's holds the lower device
* near triode at a few tens of mV, so the pair's output conductance falls by about five and
* the stack needs no bias of its own inside the 0.5 V that the pair has at slow and 5 mA
xmpc out inp outx vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmnc diode inn diodex vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* TAIL
* four bias units, 11 uA: the light-load loop sees this alone, for its phase margin
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* BOOST
* the sense current, 1/1000 of the pass current, passes the limiter into a three-unit diode
xmc isense nlimit sense vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmd sense sense vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
* four times the diode: about 20 uA more tail at 5 mA, 2 uA at no load
xmb tail sense vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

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
* two at each end of the tail's island and of the mirror load's, so that their fingers see the
* same diffusion ends as the bias unit
xmdt1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdt2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdt3 isense vss isense vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdt4 isense vss isense vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdl1 diode vin diode vin sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdl2 diode vin diode vin sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdl3 diode vin diode vin sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdl4 diode vin diode vin sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends kisal_ota
