.subckt kisal_comp gate out vss
* 9 pF sets the main-loop UGF near 2.2 MHz, for PSRR at slow
xcc mid out sky130_fd_pr__cap_mim_m3_1 w=67 l=67
* nulling resistor, about 1 kohm. Its pole with the 1300/0.6 pass device's Cgate must stay
* above the 5 mA local-loop crossing, where the boost raises the main path's gain, so the
* 50 uA phase comes mostly from the divider's Cff
xrz gate mid vss sky130_fd_pr__res_high_po w=1.41 l=3
.ends kisal_comp
