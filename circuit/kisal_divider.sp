.subckt kisal_divider out fb vss
* three equal 5.35 kohm units, 84 uA of pre-load; W 1.41 um keeps the head mismatch small
xrtop out fb vss sky130_fd_pr__res_high_po w=1.41 l=22
xrbot1 fb mid vss sky130_fd_pr__res_high_po w=1.41 l=22
xrbot2 mid vss vss sky130_fd_pr__res_high_po w=1.41 l=22

* LEAD CAPACITOR
* about 9.8 pF across rtop: zero near 3 MHz and pole 1.5 times higher, at the 50 uA UGF.
* The bottom plate is on out, so that its parasitic loads the rail and not the feedback tap
xcff fb out sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* DUMMIES
xrdum1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=22
xrdum2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=22
.ends kisal_divider
