.subckt kisal_comp gate out vss
* 9 pF sets the main-loop UGF near 2.2 MHz, for PSRR at slow
xcc mid out sky130_fd_pr__cap_mim_m3_1 w=67 l=67
* nulling resistor, about 1.2 kohm; Rz*Cgate stays well under the 4 mA local-loop time
xrz gate mid vss sky130_fd_pr__res_high_po w=1.41 l=4
.ends kisal_comp
