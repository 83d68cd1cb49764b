.subckt kisal_divider out fb vss
* three equal 5.35 kohm units, 84 uA of pre-load; W 1.41 um keeps the head mismatch small
xrtop out fb vss sky130_fd_pr__res_high_po w=1.41 l=22
xrbot1 fb mid vss sky130_fd_pr__res_high_po w=1.41 l=22
xrbot2 mid vss vss sky130_fd_pr__res_high_po w=1.41 l=22

* DUMMIES
xrdum1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=22
xrdum2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=22

* WIRE ESTIMATE
cw1 fb vss 10f
.ends kisal_divider
